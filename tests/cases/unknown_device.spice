* Netlist with a device model the primitives cannot draw
.subckt bad_model A Y IOVDD IOVSS
MN1 Y A IOVSS IOVSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
