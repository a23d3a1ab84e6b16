* standin: Y = !A, a small hv inverter with an npn13G2 follower beside its pmos pull-up
.subckt standin A Y IOVDD IOVSS
XMP1 X A IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMN1 X A IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XQ1 IOVDD X Y IOVSS npn13G2 Nx=1
XMP2 Y A IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMN2 Y A IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends standin
