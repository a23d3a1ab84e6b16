* Router case: an nmos and a pmos with their sources on the rails, first band
.subckt source_rail A Y IOVDD IOVSS
XM1 Y A IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM2 Y A IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=2 m=1
.ends source_rail
