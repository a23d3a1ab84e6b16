* Router case: a pmos with its drain on IOVDD and a signal on its source, first band
.subckt p_drain_rail A Y IOVDD IOVSS
XM1 Y A IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM2 IOVDD A Y IOVDD sg13_hv_pmos w=4u l=0.45u ng=2 m=1
.ends p_drain_rail
