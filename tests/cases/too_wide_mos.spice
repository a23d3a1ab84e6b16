* Netlist with one MOS wider than the slice at any finger count
.subckt too_wide_mos A Y IOVDD IOVSS
MN2 Y A IOVSS IOVSS sg13_hv_nmos w=4000u l=0.45u ng=1
.ends
