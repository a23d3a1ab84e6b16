* fake_wiggle_large: stand-in for fsinv_x4 whose rise rings through 50 % on large loads
.subckt fsinv_x4 A Y IOVDD IOVSS
* Rise to 0.15 V above mid-rail, hold 1 ns, then rise to the rail
vy Y0 IOVSS pwl(0 0 13.0n 0 13.3n {0.5*vdd+0.15} 14.3n {0.5*vdd+0.15} 14.6n {vdd} 18.2n {vdd} 18.4n 0)
* Ring on large loads only: small loads follow the 0.3 ns ramps closely
ly Y0 Y1 10n
ry Y1 Y 10
.ends fsinv_x4
