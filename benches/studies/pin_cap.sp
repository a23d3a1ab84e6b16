* pin_cap: input capacitance of pin A of fsinv_x4

.param cmin=0.010p cmax=1.008p
.param rfast=0.025n rslow=0.9375n

* Supply through 1 mOhm, as in the sign-off benches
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

* Cells and loads
x1 a1 y1 vdd 0 fsinv_x4
c1 y1 0 {cmin}
x2 a2 y2 vdd 0 fsinv_x4
c2 y2 0 {cmax}
x3 a3 y3 vdd 0 fsinv_x4
c3 y3 0 {cmin}
x4 a4 y4 vdd 0 fsinv_x4
c4 y4 0 {cmax}

.control
* Steps of 50 ps at most, with trtol 1 as in the sign-off benches
option trtol=1
tran 1p 16.2025n 0 50p
meas tran vsupply find v(vdd) at=0.1n

* Charge out of each source over the falling and the rising window
meas tran qf1 integ i(v1) from=0 to=8.2n
meas tran qr1 integ i(v1) from=8.2n to=16.2n
meas tran qf2 integ i(v2) from=0 to=8.2n
meas tran qr2 integ i(v2) from=8.2n to=16.2n
meas tran qf3 integ i(v3) from=0 to=8.2n
meas tran qr3 integ i(v3) from=8.2n to=16.2n
meas tran qf4 integ i(v4) from=0 to=8.2n
meas tran qr4 integ i(v4) from=8.2n to=16.2n

* Divide by the swing, largest copy per edge
* The charge into A is the negative of the source's branch current, which
* flows into its positive node.
let cap_fall = 1e15 * max(max(qf1, qf2), max(qf3, qf4)) / vsupply
let cap_rise = -1e15 * min(min(qr1, qr2), min(qr3, qr4)) / vsupply
let cap_pin = max(cap_fall, cap_rise)
print cap_fall cap_rise cap_pin
.endc
.end
