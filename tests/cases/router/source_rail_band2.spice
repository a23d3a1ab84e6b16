* Router case: an nmos and a pmos with their sources on the rails, above the first band
* XF is a filler with every terminal on IOVSS, as wide as a band at every
* finger count, so that no band holds it and another device.
.subckt source_rail_band2 A Y IOVDD IOVSS
XF IOVSS IOVSS IOVSS IOVSS sg13_hv_nmos w=80u l=8.5u ng=8 m=1
XM1 Y A IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM2 Y A IOVDD IOVDD sg13_hv_pmos w=8u l=0.45u ng=2 m=1
.ends source_rail_band2
