* Router case: pmos with their drains on IOVDD and a signal on their sources, in both bands
* Each long-channel pmos is wider than half the slice at every finger count,
* so one of the two lies in the second band.
.subckt p_drain_rail_band2 A Y IOVDD IOVSS
XM1 Y A IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM2 IOVDD A Y IOVDD sg13_hv_pmos w=40u l=10u ng=4 m=1
XM3 IOVDD A Y IOVDD sg13_hv_pmos w=40u l=10u ng=4 m=1
.ends p_drain_rail_band2
