* rise90: rise of fsinv_x4 to 90 % into the reference load

.param ramp=0.025n

* Supply
* Feed the rail through 1 mOhm, because an ideal source stopped some runs
* with "timestep too small" at a breakpoint.
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive A low at 1 ns
* Feed A through 1 mOhm too, because the ideal source alone stopped the run
* on the extracted netlist at its last time point.
va ain 0 pwl(0 {vdd} {1n-ramp/2} {vdd} {1n+ramp/2} 0)
rin ain a 1m

* Cell and reference load
xdut a y vdd 0 fsinv_x4
xload y vdd 0 pgate_load

.control
* End off the grid of whole 50 ps steps
* A stop on that grid left a last step of about 1e-22 s, which did not
* converge with the 0 V stress probes in the npn13G2 leads.
tran 1p 6.0025n 0 50p
meas tran vsupply find v(vdd) at=1n

* Time Y from A at 50 %
let v50 = 0.5 * vsupply
let v60 = 0.6 * vsupply
let v70 = 0.7 * vsupply
let v90 = 0.9 * vsupply
meas tran t50 when v(y)=$&v50 rise=1
meas tran t60 when v(y)=$&v60 rise=1
meas tran t70 when v(y)=$&v70 rise=1
meas tran t90 when v(y)=$&v90 rise=1
let t_rise50 = 1e9 * t50 - 1
let t_rise60 = 1e9 * t60 - 1
let t_rise70 = 1e9 * t70 - 1
let t_rise90 = 1e9 * t90 - 1
print t_rise50 t_rise60 t_rise70 t_rise90
.endc
.end
