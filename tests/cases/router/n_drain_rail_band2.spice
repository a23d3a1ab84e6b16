* Router case: nmos with their drains on IOVSS and a signal on their sources, in both bands
* Each long-channel nmos is wider than half the slice at every finger count,
* so one of the two lies in the second band.
.subckt n_drain_rail_band2 A Y IOVDD IOVSS
XM1 IOVSS A Y IOVSS sg13_hv_nmos w=40u l=10u ng=4 m=1
XM2 IOVSS A Y IOVSS sg13_hv_nmos w=40u l=10u ng=4 m=1
XM3 Y A IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=2 m=1
.ends n_drain_rail_band2
