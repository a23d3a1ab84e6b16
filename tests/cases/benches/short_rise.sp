* short_rise: one rising edge of a stand-in cell into 50 fF
* A falls through 50 % at 0.2 ns. t_rise50 is the time from there to Y at
* half the supply, in ns.

vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m
va ain 0 pwl(0 {vdd} 0.19n {vdd} 0.21n 0)
rin ain a 1m
xdut a y vdd 0 fsinv_x4
cload y 0 50f

.control
tran 1p 1.0025n 0 5p
meas tran vsupply find v(vdd) at=0.1n
let vhalf = 0.5 * vsupply
meas tran thalf when v(y)=$&vhalf rise=1
let t_rise50 = 1e9 * thalf - 0.2
print t_rise50
.endc
.end
