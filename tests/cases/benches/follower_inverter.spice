* follower_inverter: stand-in for fsinv_x4, one npn13G2 pull-up and no shunt
.subckt fsinv_x4 A Y IOVDD IOVSS
XMP1 X A IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u
XMN1 X A Y IOVSS sg13_hv_nmos w=1u l=0.45u
XQ1 IOVDD X Y IOVSS npn13G2 Nx=1
XMN2 Y A IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u
.ends fsinv_x4
