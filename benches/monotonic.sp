* monotonic: 50 % crossings of Y per edge with the slowest input slew

.param half=5n ramp=0.9375n

* Supply
* Feed the rail through 1 mOhm, because an ideal source stopped some runs
* with "timestep too small" at a breakpoint.
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive A, first fall at 3 ns
va a 0 pulse({vdd} 0 {3n-ramp/2} {ramp} {ramp} {half-ramp} {2*half})

* Cells and the Liberty load index
x1 a y1 vdd 0 fsinv_x4
c1 y1 0 0.010p
x2 a y2 vdd 0 fsinv_x4
c2 y2 0 0.037p
x3 a y3 vdd 0 fsinv_x4
c3 y3 0 0.136p
x4 a y4 vdd 0 fsinv_x4
c4 y4 0 0.504p
x5 a y5 vdd 0 fsinv_x4
c5 y5 0 1.008p

.control
* End off the grid of whole 50 ps steps
* A stop on that grid left a last step of about 1e-22 s, which did not
* converge with the 0 V stress probes in the npn13G2 leads.
tran 1p 23.0025n 0 50p
meas tran vsupply find v(vdd) at=1n
let vmid = 0.5 * vsupply

* Find the ramp starts of A
let vhigh = 0.999 * vsupply
let vlow = 0.001 * vsupply
meas tran tdown2 when v(a)=$&vhigh fall=2
meas tran tup2 when v(a)=$&vlow rise=2
meas tran tdown3 when v(a)=$&vhigh fall=3

* Mark each edge window
let n = length(time) - 1
let tnow = time[1,n]
let wrise = (tnow ge tdown2) * (tnow lt tup2)
let wfall = (tnow ge tup2) * (tnow lt tdown3)

* Count crossings per output
let s1 = v(y1) gt vmid
let d1 = abs(s1[1,n] - s1[0,n-1])
let crossings_rise_1 = mean(d1 * wrise) * n
let crossings_fall_1 = mean(d1 * wfall) * n
let s2 = v(y2) gt vmid
let d2 = abs(s2[1,n] - s2[0,n-1])
let crossings_rise_2 = mean(d2 * wrise) * n
let crossings_fall_2 = mean(d2 * wfall) * n
let s3 = v(y3) gt vmid
let d3 = abs(s3[1,n] - s3[0,n-1])
let crossings_rise_3 = mean(d3 * wrise) * n
let crossings_fall_3 = mean(d3 * wfall) * n
let s4 = v(y4) gt vmid
let d4 = abs(s4[1,n] - s4[0,n-1])
let crossings_rise_4 = mean(d4 * wrise) * n
let crossings_fall_4 = mean(d4 * wfall) * n
let s5 = v(y5) gt vmid
let d5 = abs(s5[1,n] - s5[0,n-1])
let crossings_rise_5 = mean(d5 * wrise) * n
let crossings_fall_5 = mean(d5 * wfall) * n

* Report the extremes over the loads
let crossings_rise_min = min(min(min(crossings_rise_1, crossings_rise_2), min(crossings_rise_3, crossings_rise_4)), crossings_rise_5)
let crossings_rise_max = max(max(max(crossings_rise_1, crossings_rise_2), max(crossings_rise_3, crossings_rise_4)), crossings_rise_5)
let crossings_fall_min = min(min(min(crossings_fall_1, crossings_fall_2), min(crossings_fall_3, crossings_fall_4)), crossings_fall_5)
let crossings_fall_max = max(max(max(crossings_fall_1, crossings_fall_2), max(crossings_fall_3, crossings_fall_4)), crossings_fall_5)
print crossings_rise_1 crossings_rise_2 crossings_rise_3 crossings_rise_4 crossings_rise_5
print crossings_fall_1 crossings_fall_2 crossings_fall_3 crossings_fall_4 crossings_fall_5
print crossings_rise_min crossings_rise_max crossings_fall_min crossings_fall_max
.endc
.end
