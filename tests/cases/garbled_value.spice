* Netlist with a width that is not a number
.subckt bad_value A Y IOVDD IOVSS
MN1 Y A IOVSS IOVSS sg13_hv_nmos w=1xu l=0.45u
.ends
