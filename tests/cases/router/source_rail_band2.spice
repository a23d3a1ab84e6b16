* Router case: nmos and pmos with their sources on the rails, in both bands
* Each long-channel device is wider than half the slice at every finger count,
* so each kind has one device in a band above the first.
.subckt source_rail_band2 A Y IOVDD IOVSS
XM1 Y A IOVSS IOVSS sg13_hv_nmos w=40u l=10u ng=4 m=1
XM2 Y A IOVSS IOVSS sg13_hv_nmos w=40u l=10u ng=4 m=1
XM3 Y A IOVDD IOVDD sg13_hv_pmos w=40u l=10u ng=4 m=1
XM4 Y A IOVDD IOVDD sg13_hv_pmos w=40u l=10u ng=4 m=1
.ends source_rail_band2
