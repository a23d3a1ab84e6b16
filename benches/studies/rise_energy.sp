* rise_energy: rise into the reference load and energy per cycle

.param half=5n ramp=0.125n

* Supplies through 1 mOhm, as in the sign-off benches
* Give the load its own IOVDD source, so that its current stays out of the
* energy.
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m
vload vloadsupply 0 {vdd}
rload vloadsupply vload 1m

* Drive A at 0.1 ns 10-90 %
va ain 0 pulse({vdd} 0 {1n-ramp/2} {ramp} {ramp} {half-ramp} {2*half})
rin ain a 1m

* Cell and reference load
xdut a y vdd 0 fsinv_x4
xload y vload 0 pgate_load

.control
* Steps of 50 ps at most, with trtol 1 as in the sign-off benches
option trtol=1
tran 1p 31.5025n 0 50p
meas tran vsupply find v(vdd) at=1n

* Rise of the third period
let v50 = 0.5 * vsupply
let v90 = 0.9 * vsupply
meas tran t50 when v(y)=$&v50 rise=3
meas tran t90 when v(y)=$&v90 rise=3
let t_rise50 = 1e9 * t50 - 21
let t_rise90 = 1e9 * t90 - 21

* Energy of the third period (pJ)
meas tran qcycle integ i(vdd) from=21n to=31n
let e_cycle = -1e12 * vsupply * qcycle
print t_rise50 t_rise90 e_cycle
.endc
.end
