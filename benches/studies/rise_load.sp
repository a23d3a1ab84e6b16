* rise_load: rise delay of fsinv_x4 over a sweep of loads

.param half=5n ramp=0.125n cx=0.8p

* Supply through 1 mOhm, as in the sign-off benches
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive A at 0.1 ns 10-90 %
* Give each copy its own source, so that no copy loads another's input.
.subckt drive a vdd
va ain 0 pulse({vdd} 0 {1n-ramp/2} {ramp} {ramp} {half-ramp} {2*half})
rin ain a 1m
.ends drive

* Copies and loads, the last at {cx}
xd1 a1 vdd drive
x1 a1 y1 vdd 0 fsinv_x4
c1 y1 0 0.1p
xd2 a2 vdd drive
x2 a2 y2 vdd 0 fsinv_x4
c2 y2 0 0.2p
xd3 a3 vdd drive
x3 a3 y3 vdd 0 fsinv_x4
c3 y3 0 0.3p
xd4 a4 vdd drive
x4 a4 y4 vdd 0 fsinv_x4
c4 y4 0 0.4p
xd5 a5 vdd drive
x5 a5 y5 vdd 0 fsinv_x4
c5 y5 0 0.5p
xd6 a6 vdd drive
x6 a6 y6 vdd 0 fsinv_x4
c6 y6 0 0.6p
xd7 a7 vdd drive
x7 a7 y7 vdd 0 fsinv_x4
c7 y7 0 0.7p
xd8 a8 vdd drive
x8 a8 y8 vdd 0 fsinv_x4
c8 y8 0 0.8p
xd9 a9 vdd drive
x9 a9 y9 vdd 0 fsinv_x4
c9 y9 0 0.9p
xd10 a10 vdd drive
x10 a10 y10 vdd 0 fsinv_x4
c10 y10 0 1.0p
xd11 a11 vdd drive
x11 a11 y11 vdd 0 fsinv_x4
c11 y11 0 1.1p
xd12 a12 vdd drive
x12 a12 y12 vdd 0 fsinv_x4
c12 y12 0 1.2p
xd13 a13 vdd drive
x13 a13 y13 vdd 0 fsinv_x4
c13 y13 0 1.3p
xd14 a14 vdd drive
x14 a14 y14 vdd 0 fsinv_x4
c14 y14 0 1.4p
xd15 a15 vdd drive
x15 a15 y15 vdd 0 fsinv_x4
c15 y15 0 1.5p
xdm am vdd drive
xm am ym vdd 0 fsinv_x4
cm ym 0 1.008p
xdx ax vdd drive
xx ax yx vdd 0 fsinv_x4
cx yx 0 {cx}

.control
* Steps of 50 ps at most, with trtol 1 as in the sign-off benches
option trtol=1
tran 1p 16.0025n 0 50p
meas tran vsupply find v(vdd) at=1n
let v50 = 0.5 * vsupply
let v90 = 0.9 * vsupply

* Time the second rise of each copy
meas tran t50_1 when v(y1)=$&v50 rise=2
meas tran t50_2 when v(y2)=$&v50 rise=2
meas tran t50_3 when v(y3)=$&v50 rise=2
meas tran t50_4 when v(y4)=$&v50 rise=2
meas tran t50_5 when v(y5)=$&v50 rise=2
meas tran t50_6 when v(y6)=$&v50 rise=2
meas tran t50_7 when v(y7)=$&v50 rise=2
meas tran t50_8 when v(y8)=$&v50 rise=2
meas tran t50_9 when v(y9)=$&v50 rise=2
meas tran t50_10 when v(y10)=$&v50 rise=2
meas tran t50_11 when v(y11)=$&v50 rise=2
meas tran t50_12 when v(y12)=$&v50 rise=2
meas tran t50_13 when v(y13)=$&v50 rise=2
meas tran t50_14 when v(y14)=$&v50 rise=2
meas tran t50_15 when v(y15)=$&v50 rise=2
meas tran t50_m when v(ym)=$&v50 rise=2
meas tran t50_x when v(yx)=$&v50 rise=2
meas tran t50_x1 when v(yx)=$&v50 rise=1
meas tran t90_1 when v(y1)=$&v90 rise=2
meas tran t90_5 when v(y5)=$&v90 rise=2
meas tran t90_10 when v(y10)=$&v90 rise=2
meas tran t90_15 when v(y15)=$&v90 rise=2
meas tran t90_m when v(ym)=$&v90 rise=2

* Time the fall into 1.008 pF
meas tran tf50_m when v(ym)=$&v50 fall=1

* Report in ns from the input crossing
let rise50_c1 = 1e9 * t50_1 - 11
let rise50_c2 = 1e9 * t50_2 - 11
let rise50_c3 = 1e9 * t50_3 - 11
let rise50_c4 = 1e9 * t50_4 - 11
let rise50_c5 = 1e9 * t50_5 - 11
let rise50_c6 = 1e9 * t50_6 - 11
let rise50_c7 = 1e9 * t50_7 - 11
let rise50_c8 = 1e9 * t50_8 - 11
let rise50_c9 = 1e9 * t50_9 - 11
let rise50_c10 = 1e9 * t50_10 - 11
let rise50_c11 = 1e9 * t50_11 - 11
let rise50_c12 = 1e9 * t50_12 - 11
let rise50_c13 = 1e9 * t50_13 - 11
let rise50_c14 = 1e9 * t50_14 - 11
let rise50_c15 = 1e9 * t50_15 - 11
let rise50_cmax = 1e9 * t50_m - 11
let rise50_cx = 1e9 * t50_x - 11
let rise50_cx1 = 1e9 * t50_x1 - 1
let rise90_c1 = 1e9 * t90_1 - 11
let rise90_c5 = 1e9 * t90_5 - 11
let rise90_c10 = 1e9 * t90_10 - 11
let rise90_c15 = 1e9 * t90_15 - 11
let rise90_cmax = 1e9 * t90_m - 11
let fall50_cmax = 1e9 * tf50_m - 6
print rise50_c1 rise50_c2 rise50_c3 rise50_c4 rise50_c5 rise50_c6 rise50_c7 rise50_c8
print rise50_c9 rise50_c10 rise50_c11 rise50_c12 rise50_c13 rise50_c14 rise50_c15 rise50_cmax
print rise50_cx rise50_cx1 rise90_c1 rise90_c5 rise90_c10 rise90_c15 rise90_cmax fall50_cmax
.endc
.end
