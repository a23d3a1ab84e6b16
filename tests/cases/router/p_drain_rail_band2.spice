* Router case: a pmos with its drain on IOVDD and a signal on its source, above the first band
* XF is a filler with every terminal on IOVSS, as wide as a band at every
* finger count. The nmos family is placed before the pmos, so XM2 lies in a
* band above XF's.
.subckt p_drain_rail_band2 A Y IOVDD IOVSS
XF IOVSS IOVSS IOVSS IOVSS sg13_hv_nmos w=80u l=8.5u ng=8 m=1
XM1 Y A IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM2 IOVDD A Y IOVDD sg13_hv_pmos w=8u l=0.45u ng=2 m=1
.ends p_drain_rail_band2
