* pmos with its source on IOVDD beside the ntap strip, for the router's via-space test
* At two fingers of XM1, the ntap strap and the source strap join IOVDD in the
* same columns, with their Via1 cuts 0.20 um apart unless the router keeps V1.b.
.subckt p_beside_ntap A Y IOVDD IOVSS
XM1 Y A IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XM2 Y A IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends p_beside_ntap
