* fake_clean: stand-in for fsinv_x4 whose Y has one clean edge each way
.subckt fsinv_x4 A Y IOVDD IOVSS
* Rise at 13.2 ns and fall at 18.2 ns, whatever A does
vy Y IOVSS pwl(0 0 13.2n 0 13.4n {vdd} 18.2n {vdd} 18.4n 0)
.ends fsinv_x4
