* fake_swing_a: stand-in for fsinv_x4 that is 34 mV short of IOVDD and 32 mV above IOVSS when sampled
.subckt fsinv_x4 A Y IOVDD IOVSS
vy Y IOVSS pwl(0 0 11.5n 0 11.6n {vdd-0.034} 18.0n {vdd-0.034} 18.1n 0.032)
.ends fsinv_x4
