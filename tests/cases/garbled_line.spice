* Netlist with a MOS line that lacks its model
.subckt bad_line A Y IOVDD IOVSS
MN1 Y A IOVSS w=1u l=0.45u
.ends
