* swing: full swing of fsinv_x4 at the end of the half period

.param half=5n ramp=0.9375n cmax=1.008p

* Supply
* Feed the rail through 1 mOhm, because an ideal source stopped some runs
* with "timestep too small" at a breakpoint.
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive A for two periods
* Leave out the ramp at 21 ns, so that no breakpoint sits at the last sample.
va a 0 pwl(0 {vdd} {1n-ramp/2} {vdd} {1n+ramp/2} 0 {6n-ramp/2} 0 {6n+ramp/2} {vdd}
+ {11n-ramp/2} {vdd} {11n+ramp/2} 0 {16n-ramp/2} 0 {16n+ramp/2} {vdd})

* Cell and largest Liberty load
xdut a y vdd 0 fsinv_x4
cload y 0 {cmax}

.control
* End off the grid of whole 50 ps steps
* A stop on that grid left a last step of about 1e-22 s, which did not
* converge with the 0 V stress probes in the npn13G2 leads.
tran 1p 21.0025n 0 50p
meas tran vsupply find v(vdd) at=1n

* Find the rising ramp starts of A
let vstart = 0.001 * vsupply
meas tran tup1 when v(a)=$&vstart rise=1
meas tran tup2 when v(a)=$&vstart rise=2

* Sample VOH and VOL
* Sample where the next ramp of A starts, not at its 50 % point, where edge
* coupling through the gate overlaps adds tens of mV.
let tlow = tup2 + (tup2 - tup1) / 2
meas tran voh find v(y) at=$&tup2
meas tran vol find v(y) at=$&tlow

* Count an overshoot as a shortfall
let voh_short = 1000 * abs(vsupply - voh)
let vol_short = 1000 * abs(vol)
print vol_short voh_short
.endc
.end
