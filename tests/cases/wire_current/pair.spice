* pair: one hv nmos and one npn13G2, the cell of the currents file reader tests
.subckt pair A Y IOVDD IOVSS
XMN1 Y A IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XQ1 IOVDD A Y IOVSS npn13G2 Nx=1
.ends pair
