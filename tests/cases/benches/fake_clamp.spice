* fake_clamp: stand-in for fsinv_x4 whose reverse VBE is half of IOVDD, plus 0.1 V while A is high
.subckt fsinv_x4 A Y IOVDD IOVSS
vy Y IOVSS 0
bx X IOVSS v = -(0.5 * v(IOVDD) + (v(A) > 0.5 * v(IOVDD) ? 0.1 : 0))
.ends fsinv_x4
