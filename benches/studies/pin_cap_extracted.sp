* pin_cap_extracted: capacitance of pin A, charge into A over each edge by the swing
* Figures in fF (cap_fall, cap_rise, cap_pin) and fC (q_fall, q_rise, into A).

.param cmin=0.010p cmax=1.008p
.param rfast=0.025n rslow=0.9375n

* Supply through 1 mOhm
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive each copy, fastest and slowest ramp
v1 a1in 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+rfast} 0 8.2n 0 {8.2n+rfast} {vdd})
r1 a1in a1 1m
v2 a2in 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+rfast} 0 8.2n 0 {8.2n+rfast} {vdd})
r2 a2in a2 1m
v3 a3in 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+rslow} 0 8.2n 0 {8.2n+rslow} {vdd})
r3 a3in a3 1m
v4 a4in 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+rslow} 0 8.2n 0 {8.2n+rslow} {vdd})
r4 a4in a4 1m

* Cells at the corners of the Liberty index
x1 a1 y1 vdd 0 fsinv_x4
c1 y1 0 {cmin}
x2 a2 y2 vdd 0 fsinv_x4
c2 y2 0 {cmax}
x3 a3 y3 vdd 0 fsinv_x4
c3 y3 0 {cmin}
x4 a4 y4 vdd 0 fsinv_x4
c4 y4 0 {cmax}

.control
* End off the grid of whole maximum steps
tran 1p 16.2025n 0 50p
meas tran vsupply find v(vdd) at=0.1n

* Integrate each source over the falling and the rising window
meas tran qf1 integ i(v1) from=0 to=8.2n
meas tran qr1 integ i(v1) from=8.2n to=16.2n
meas tran qf2 integ i(v2) from=0 to=8.2n
meas tran qr2 integ i(v2) from=8.2n to=16.2n
meas tran qf3 integ i(v3) from=0 to=8.2n
meas tran qr3 integ i(v3) from=8.2n to=16.2n
meas tran qf4 integ i(v4) from=0 to=8.2n
meas tran qr4 integ i(v4) from=8.2n to=16.2n

* Take the largest copy of each edge
* A source's branch current flows into its positive node, so the charge into
* A is the negative of its integral. It leaves A while A falls.
let q_fall = -1e15 * max(max(qf1, qf2), max(qf3, qf4))
let q_rise = -1e15 * min(min(qr1, qr2), min(qr3, qr4))
let cap_fall = -q_fall / vsupply
let cap_rise = q_rise / vsupply
let cap_pin = max(cap_fall, cap_rise)
print cap_fall cap_rise cap_pin q_fall q_rise
.endc
.end
