* Router case: a pmos with its source on IOVDD in the first band, beside the ntap strip
* At this size the ntap strap and the source strap join IOVDD in the same
* columns with their Via1 cuts 0.20 um apart unless the router keeps V1.b.
.subckt p_source_tap A Y IOVDD IOVSS
XM1 Y A IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XM2 Y A IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
.ends p_source_tap
