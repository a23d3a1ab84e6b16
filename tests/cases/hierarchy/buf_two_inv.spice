* buf_two_inv: Y = A through two hv inverters, one inv_unit written once and called twice
.subckt buf_two_inv A Y IOVDD IOVSS
XI1 A mid IOVDD IOVSS inv_unit
XI2 mid Y IOVDD IOVSS inv_unit wp=4u wn=2u
.ends buf_two_inv

.subckt inv_unit IN OUT VDD VSS params: wp=2u wn=1u
XMP OUT IN VDD VDD sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMN OUT IN VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMK kept IN VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends inv_unit
