* cinv_yard_depth: the largest hv CMOS inverter whose slice is no deeper than fsinv_x4, for the yardstick study
* A yardstick, not a library cell. It carries the name and ports of
* fsinv_x4 so that the benches, wire_current and the build run it unchanged.
* The pmos (294 um) is twice the nmos (147 um), and each is split into equal
* parallel instances of 49 um, so that the placer can order the pieces.
.subckt fsinv_x4 A Y IOVDD IOVSS

* Pull up
XMP1 Y A IOVDD IOVDD sg13_hv_pmos w=49u l=0.45u ng=11 m=1
XMP2 Y A IOVDD IOVDD sg13_hv_pmos w=49u l=0.45u ng=11 m=1
XMP3 Y A IOVDD IOVDD sg13_hv_pmos w=49u l=0.45u ng=11 m=1
XMP4 Y A IOVDD IOVDD sg13_hv_pmos w=49u l=0.45u ng=11 m=1
XMP5 Y A IOVDD IOVDD sg13_hv_pmos w=49u l=0.45u ng=11 m=1
XMP6 Y A IOVDD IOVDD sg13_hv_pmos w=49u l=0.45u ng=11 m=1

* Pull down
XMN1 Y A IOVSS IOVSS sg13_hv_nmos w=49u l=0.45u ng=11 m=1
XMN2 Y A IOVSS IOVSS sg13_hv_nmos w=49u l=0.45u ng=11 m=1
XMN3 Y A IOVSS IOVSS sg13_hv_nmos w=49u l=0.45u ng=11 m=1

.ends fsinv_x4
