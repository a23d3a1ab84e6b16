* fake_ramp: stand-in for fsinv_x4 whose Y rises linearly from 1.0 ns to 2.0 ns
.subckt fsinv_x4 A Y IOVDD IOVSS
vy Y IOVSS pwl(0 0 1.0n 0 2.0n {vdd})
.ends fsinv_x4
