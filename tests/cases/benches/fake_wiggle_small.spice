* fake_wiggle_small: stand-in for fsinv_x4 whose rise dips back through 50 % on small loads
.subckt fsinv_x4 A Y IOVDD IOVSS
* Rise to 60 %, fall back to 40 %, then rise to the rail
vy Y0 IOVSS pwl(0 0 13.0n 0 13.1n {0.6*vdd} 13.3n {0.6*vdd} 13.4n {0.4*vdd} 13.5n {0.4*vdd}
+ 13.6n {vdd} 18.2n {vdd} 18.4n 0)
* Filter the dip out on large loads
ry Y0 Y 1k
.ends fsinv_x4
