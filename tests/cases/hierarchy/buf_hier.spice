* buf_hier: Y = A through two hv inverters, one inv_unit called twice
.subckt buf_hier A Y IOVDD IOVSS
XI1 A mid IOVDD IOVSS inv_unit
XI2 mid Y IOVDD IOVSS inv_unit wp=8u wn=4u
.ends buf_hier

.subckt inv_unit IN OUT VDD VSS params: wp=4u wn=2u
XMP OUT IN VDD VDD sg13_hv_pmos w={wp} l=0.45u ng=2 m=1
XMN OUT IN VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=2 m=1
.ends inv_unit
