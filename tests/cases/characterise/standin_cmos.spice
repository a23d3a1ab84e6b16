* standin_cmos: Y = !A, a small hv inverter with no npn13G2
.subckt standin_cmos A Y IOVDD IOVSS
XMP1 Y A IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMN1 Y A IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends standin_cmos
