* clamp: reverse VBE of fsinv_x4 in supply collapse, dip and power-up

.param tedge=0.5n cmax=1.008p

* Collapse, A low and A high, both loads
* Feed every rail through 1 mOhm, because ideal sources on the rails stopped
* some runs with "timestep too small".
vc1 u1 0 pwl(0 {vdd} 2n {vdd} {2n+tedge} 0)
rc1 u1 s1 1m
x1 0 y1 s1 0 fsinv_x4
c1 y1 0 {cmax}
vc2 u2 0 pwl(0 {vdd} 2n {vdd} {2n+tedge} 0)
rc2 u2 s2 1m
x2 0 y2 s2 0 fsinv_x4
xl2 y2 s2 0 pgate_load
vc3 u3 0 pwl(0 {vdd} 2n {vdd} {2n+tedge} 0)
rc3 u3 s3 1m
x3 s3 y3 s3 0 fsinv_x4
c3 y3 0 {cmax}
vc4 u4 0 pwl(0 {vdd} 2n {vdd} {2n+tedge} 0)
rc4 u4 s4 1m
x4 s4 y4 s4 0 fsinv_x4
xl4 y4 s4 0 pgate_load

* Dip, A low, both loads
vc5 u5 0 pwl(0 {vdd} 2n {vdd} {2n+tedge} 0 {7n+tedge} 0 {7n+2*tedge} {vdd})
rc5 u5 s5 1m
x5 0 y5 s5 0 fsinv_x4
c5 y5 0 {cmax}
vc6 u6 0 pwl(0 {vdd} 2n {vdd} {2n+tedge} 0 {7n+tedge} 0 {7n+2*tedge} {vdd})
rc6 u6 s6 1m
x6 0 y6 s6 0 fsinv_x4
xl6 y6 s6 0 pgate_load

* Power-up, A low and A high, both loads
vc7 u7 0 pwl(0 0 2n 0 {2n+tedge} {vdd})
rc7 u7 s7 1m
x7 0 y7 s7 0 fsinv_x4
c7 y7 0 {cmax}
vc8 u8 0 pwl(0 0 2n 0 {2n+tedge} {vdd})
rc8 u8 s8 1m
x8 0 y8 s8 0 fsinv_x4
xl8 y8 s8 0 pgate_load
vc9 u9 0 pwl(0 0 2n 0 {2n+tedge} {vdd})
rc9 u9 s9 1m
x9 s9 y9 s9 0 fsinv_x4
c9 y9 0 {cmax}
vc10 u10 0 pwl(0 0 2n 0 {2n+tedge} {vdd})
rc10 u10 s10 1m
x10 s10 y10 s10 0 fsinv_x4
xl10 y10 s10 0 pgate_load

.control
* Save Q1 collector currents
* These are the schematic's device paths, so ic_q1_peak needs the schematic
* netlist.
save all @q.x1.xq1.qnpn13g2[ic] @q.x2.xq1.qnpn13g2[ic] @q.x3.xq1.qnpn13g2[ic]
+ @q.x4.xq1.qnpn13g2[ic] @q.x5.xq1.qnpn13g2[ic] @q.x6.xq1.qnpn13g2[ic]
+ @q.x7.xq1.qnpn13g2[ic] @q.x8.xq1.qnpn13g2[ic] @q.x9.xq1.qnpn13g2[ic]
+ @q.x10.xq1.qnpn13g2[ic]
tran 1p 25n 0 5p

* Peak of Y - X per copy
let r1 = v(y1) - v(x1.x)
let r2 = v(y2) - v(x2.x)
let r3 = v(y3) - v(x3.x)
let r4 = v(y4) - v(x4.x)
let r5 = v(y5) - v(x5.x)
let r6 = v(y6) - v(x6.x)
let r7 = v(y7) - v(x7.x)
let r8 = v(y8) - v(x8.x)
let r9 = v(y9) - v(x9.x)
let r10 = v(y10) - v(x10.x)
meas tran m1 max r1
meas tran m2 max r2
meas tran m3 max r3
meas tran m4 max r4
meas tran m5 max r5
meas tran m6 max r6
meas tran m7 max r7
meas tran m8 max r8
meas tran m9 max r9
meas tran m10 max r10

* Print each copy, reading a peak below 1 uV as 0
let vbe_rev_collapse_alow_cmax = abs(m1) * (m1 gt 1e-6)
let vbe_rev_collapse_alow_pgate = abs(m2) * (m2 gt 1e-6)
let vbe_rev_collapse_ahigh_cmax = abs(m3) * (m3 gt 1e-6)
let vbe_rev_collapse_ahigh_pgate = abs(m4) * (m4 gt 1e-6)
let vbe_rev_dip_alow_cmax = abs(m5) * (m5 gt 1e-6)
let vbe_rev_dip_alow_pgate = abs(m6) * (m6 gt 1e-6)
let vbe_rev_powerup_alow_cmax = abs(m7) * (m7 gt 1e-6)
let vbe_rev_powerup_alow_pgate = abs(m8) * (m8 gt 1e-6)
let vbe_rev_powerup_ahigh_cmax = abs(m9) * (m9 gt 1e-6)
let vbe_rev_powerup_ahigh_pgate = abs(m10) * (m10 gt 1e-6)

* Peak collector current of Q1 over all copies
meas tran i1 max @q.x1.xq1.qnpn13g2[ic]
meas tran i2 max @q.x2.xq1.qnpn13g2[ic]
meas tran i3 max @q.x3.xq1.qnpn13g2[ic]
meas tran i4 max @q.x4.xq1.qnpn13g2[ic]
meas tran i5 max @q.x5.xq1.qnpn13g2[ic]
meas tran i6 max @q.x6.xq1.qnpn13g2[ic]
meas tran i7 max @q.x7.xq1.qnpn13g2[ic]
meas tran i8 max @q.x8.xq1.qnpn13g2[ic]
meas tran i9 max @q.x9.xq1.qnpn13g2[ic]
meas tran i10 max @q.x10.xq1.qnpn13g2[ic]
let ic_q1_peak = 1000 * max(max(max(max(max(max(max(max(max(i1, i2), i3), i4), i5), i6), i7), i8), i9), i10)

* Report the worst copy
let vbe_rev_peak = max(max(max(max(max(max(max(max(max(m1, m2), m3), m4), m5), m6), m7), m8), m9), m10)
print vbe_rev_collapse_alow_cmax vbe_rev_collapse_alow_pgate vbe_rev_collapse_ahigh_cmax vbe_rev_collapse_ahigh_pgate vbe_rev_dip_alow_cmax
print vbe_rev_dip_alow_pgate vbe_rev_powerup_alow_cmax vbe_rev_powerup_alow_pgate vbe_rev_powerup_ahigh_cmax vbe_rev_powerup_ahigh_pgate
print vbe_rev_peak ic_q1_peak
.endc
.end
