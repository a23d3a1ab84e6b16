* rise_energy: fsinv_x4 rise into the pgate reference load at 0.1 ns input slew, and energy per cycle at 100 MHz
* A toggles at the maximum toggle rate for three periods. The rise times are
* those of the third falling edge of A (at 21 ns, Y rising), from A at 50 %.
* The energy is that drawn from the cell's IOVDD over the third period, from
* that edge to the next. The load's own IOVDD pin has its own source, so its
* current is not counted, and the charge into the load comes through the cell.

.param half=5n ramp=0.125n

* Supplies through 1 mOhm, as in the sign-off benches
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m
vload vloadsupply 0 {vdd}
rload vloadsupply vload 1m

* Drive A at 0.1 ns 10-90 %, falling through 50 % at 1 ns, 11 ns and 21 ns
va ain 0 pulse({vdd} 0 {1n-ramp/2} {ramp} {ramp} {half-ramp} {2*half})
rin ain a 1m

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
