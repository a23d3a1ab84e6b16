* refload_delay: 50 % delays of fsinv_x4 into the reference load, both edges
* Figures in ns, from A at 50 % to Y at 50 %: t_rise50 and t_fall50.

.param ramp=0.025n

* Supply through 1 mOhm
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive A low at 1 ns and high at 6 ns
va ain 0 pwl(0 {vdd} {1n-ramp/2} {vdd} {1n+ramp/2} 0 {6n-ramp/2} 0 {6n+ramp/2} {vdd})
rin ain a 1m

* Cell and reference load
xdut a y vdd 0 fsinv_x4
xload y vdd 0 pgate_load

.control
* End off the grid of whole maximum steps
tran 1p 11.0025n 0 50p
meas tran vsupply find v(vdd) at=1n

* Time each edge of Y from its own crossing of A
let v50 = 0.5 * vsupply
meas tran t50r when v(y)=$&v50 rise=1 td=1n
meas tran t50f when v(y)=$&v50 fall=1 td=6n
let t_rise50 = 1e9 * t50r - 1
let t_fall50 = 1e9 * t50f - 6
print t_rise50 t_fall50
.endc
.end
