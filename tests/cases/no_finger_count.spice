* Netlist with a MOS whose width no finger count of the kit can draw
.subckt no_finger_count A Y IOVDD IOVSS
MN2 Y A IOVSS IOVSS sg13_hv_nmos w=4000u l=0.45u ng=1
MP2 Y A IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1
.ends
