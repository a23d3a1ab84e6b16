* crowbar: the first plan's stage, base discharged to IOVSS (design review R4)
.subckt crowbar W Y IOVDD IOVSS
XMP1 X W IOVDD IOVDD sg13_hv_pmos w=6u l=0.45u
XMN1 X W IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u
XQ1 IOVDD X Y IOVSS npn13G2 Nx=2
XMN2 Y W IOVSS IOVSS sg13_hv_nmos w=20u l=0.45u
.ends crowbar
