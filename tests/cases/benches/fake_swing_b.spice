* fake_swing_b: stand-in for fsinv_x4 that is 32 mV short of IOVDD and 34 mV above IOVSS when sampled
.subckt fsinv_x4 A Y IOVDD IOVSS
vy Y IOVSS pwl(0 0 11.5n 0 11.6n {vdd-0.032} 18.0n {vdd-0.032} 18.1n 0.034)
.ends fsinv_x4
