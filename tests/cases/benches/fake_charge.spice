* fake_charge: stand-in for fsinv_x4 that draws 1.9 pC at 14 ns and 0.95 pC at 19 ns from IOVDD to IOVSS
.subckt fsinv_x4 A Y IOVDD IOVSS
is IOVDD IOVSS pwl(0 0 14.0n 0 14.01n 10m 14.19n 10m 14.2n 0 19.0n 0 19.01n 5m 19.19n 5m 19.2n 0)
ry Y IOVSS 1meg
.ends fsinv_x4
