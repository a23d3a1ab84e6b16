* swing: full swing of fsinv_x4 at the end of the half period
* A toggles at the maximum toggle rate (100 MHz, half period 5 ns) with the
* slowest Liberty input slew (0.75 ns 10-90 %, a 0.9375 ns straight ramp)
* into the largest Liberty load. The slowest slew leaves the least time for
* the tail. Y is sampled in the second period at the end of the half period,
* which is where the next input ramp starts (A 0.1 % away from its rail).
* A sample at the 50 % point of A would catch the edge coupling through the
* gate overlaps (tens of mV), which is no swing shortfall.
* Figures in mV: vol_short (VOL - 0) and voh_short (VDD - VOH).

.param half=5n ramp=0.9375n cmax=1.008p

* Supply
* Feed the rail through 1 mOhm. With an ideal source on the rail, some runs
* stopped with "timestep too small" at a breakpoint, reporting trouble at the
* source branch. The resistor removes that and drops nothing measurable.
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive A
* A falls through 50 % at 1 ns and 11 ns and rises at 6 ns and 16 ns. The
* run ends before a ramp at 21 ns would start, so no breakpoint sits at the
* last sample.
va a 0 pwl(0 {vdd} {1n-ramp/2} {vdd} {1n+ramp/2} 0 {6n-ramp/2} 0 {6n+ramp/2} {vdd}
+ {11n-ramp/2} {vdd} {11n+ramp/2} 0 {16n-ramp/2} 0 {16n+ramp/2} {vdd})

* Cell and largest Liberty load
xdut a y vdd 0 fsinv_x4
cload y 0 {cmax}

.control
* End off the grid of whole maximum steps
* In a quiet stretch ngspice takes whole maximum steps, and a stop time on
* that grid left a last step of about 1e-22 s, which did not converge with
* the stress probes' 0 V sources in the npn13G2 leads (timestep too small at
* the stop). Steps are 50 ps at most, with the runner's trtol of 1.
tran 1p 21.0025n 0 50p
meas tran vsupply find v(vdd) at=1n

* Find where the rising ramps of A start (0.1 % of the swing)
let vstart = 0.001 * vsupply
meas tran tup1 when v(a)=$&vstart rise=1
meas tran tup2 when v(a)=$&vstart rise=2

* Sample VOH where the second rising ramp starts, VOL one half period later
let tlow = tup2 + (tup2 - tup1) / 2
meas tran voh find v(y) at=$&tup2
meas tran vol find v(y) at=$&tlow

* Count an overshoot past the rail as a shortfall too
let voh_short = 1000 * abs(vsupply - voh)
let vol_short = 1000 * abs(vol)
print vol_short voh_short
.endc
.end
