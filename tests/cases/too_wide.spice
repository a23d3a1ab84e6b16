* Netlist with an npn row wider than the slice at any finger count
.subckt too_wide A Y IOVDD IOVSS
MP1 X A IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=2
MN2 Y A IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=2
XQ1 IOVDD X Y IOVSS npn13G2 Nx=2
XQ2 IOVDD X Y IOVSS npn13G2 Nx=2
XQ3 IOVDD X Y IOVSS npn13G2 Nx=2
XQ4 IOVDD X Y IOVSS npn13G2 Nx=2
XQ5 IOVDD X Y IOVSS npn13G2 Nx=2
XQ6 IOVDD X Y IOVSS npn13G2 Nx=2
XQ7 IOVDD X Y IOVSS npn13G2 Nx=2
XQ8 IOVDD X Y IOVSS npn13G2 Nx=2
XQ9 IOVDD X Y IOVSS npn13G2 Nx=2
XQ10 IOVDD X Y IOVSS npn13G2 Nx=2
.ends
