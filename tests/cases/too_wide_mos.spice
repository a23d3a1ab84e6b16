* Netlist with one MOS wider than the slice at any finger count
.subckt too_wide_mos A Y IOVDD IOVSS
MN2 Y A IOVSS IOVSS sg13_hv_nmos w=1000u l=0.45u ng=100
MP2 Y A IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1
.ends
