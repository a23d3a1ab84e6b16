* Router case: an nmos with its drain on IOVSS and a signal on its source, first band
.subckt n_drain_rail A Y IOVDD IOVSS
XM1 IOVSS A Y IOVSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM2 Y A IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=2 m=1
.ends n_drain_rail
