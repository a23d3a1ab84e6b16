* fsinv_x4_size_mp5_4: fsinv_x4 with MP5 4 um
.subckt fsinv_x4 A Y IOVDD IOVSS

* Drive the base, discharge it into the emitter
XMP1 X A IOVDD IOVDD sg13_hv_pmos w=18u l=0.45u ng=4 m=1
XMN1 X A Y IOVSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1

* Limit the base slew rate
XMCXN IOVSS X IOVSS IOVSS sg13_hv_nmos w=28u l=2u ng=7 m=1
XMCXP IOVDD X IOVDD IOVDD sg13_hv_pmos w=12u l=2u ng=3 m=1

* Pull up through emitter followers
XQ1 IOVDD X Y IOVSS npn13G2 Nx=2
XQ2 IOVDD X Y IOVSS npn13G2 Nx=2
XQ3 IOVDD X Y IOVSS npn13G2 Nx=2
XQ4 IOVDD X Y IOVSS npn13G2 Nx=2

* Pull down
XMN2 Y A IOVSS IOVSS sg13_hv_nmos w=12u l=0.45u ng=3 m=1

* Shunt base to emitter while Y is high
XMPS X Z Y IOVDD sg13_hv_pmos w=32u l=0.45u ng=8 m=1

* Clamp the base to the emitter
XQD1 X Y Y IOVSS npn13G2 Nx=1
XQD2 X Y Y IOVSS npn13G2 Nx=1
XQD3 X Y Y IOVSS npn13G2 Nx=1
XQD4 X Y Y IOVSS npn13G2 Nx=1

* Invert Y onto the shunt gate
XMP5 Z Y IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMN5 Z Y IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1

.ends fsinv_x4
