* Small driver stage whose npn row needs two bands, for router tests
.subckt two_band A Y IOVDD IOVSS
XMP1 X A IOVDD IOVDD sg13_hv_pmos w=8u l=0.45u ng=4
XMN1 X A Y IOVSS sg13_hv_nmos w=2u l=0.45u ng=1
XQ1 IOVDD X Y IOVSS npn13G2 Nx=2
XQ2 IOVDD X Y IOVSS npn13G2 Nx=2
XQ3 IOVDD X Y IOVSS npn13G2 Nx=2
XQ4 IOVDD X Y IOVSS npn13G2 Nx=2
XQ5 IOVDD X Y IOVSS npn13G2 Nx=2
XQ6 IOVDD X Y IOVSS npn13G2 Nx=2
XQ7 IOVDD X Y IOVSS npn13G2 Nx=2
XMN2 Y A IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=2
XMPS X Z Y IOVDD sg13_hv_pmos w=4u l=0.45u ng=2
XMP5 Z Y IOVDD IOVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN5 Z Y IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
