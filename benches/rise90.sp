* rise90: rise of fsinv_x4 to 90 % into the reference load
* A falls with the fastest Liberty input slew and Y rises into the pgate net
* of sg13g2_IOPadOut30mA. The times are taken from the 50 % crossing of A.
* A shunt gate tied to IOVSS moves t_rise60 and t_rise70 most, because MPS
* then steals base current from the start of the edge while its early tail
* partly makes up for it near 90 %.
* Figures in ns: t_rise50, t_rise60, t_rise70 and t_rise90.

.param ramp=0.025n

* Supply
* Feed the rail through 1 mOhm. With an ideal source on the rail, some runs
* stopped with "timestep too small" at a breakpoint, reporting trouble at the
* source branch. The resistor removes that and drops nothing measurable.
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive A low at 1 ns
* Feed A through 1 mOhm as well. On the extracted netlist the ideal source
* alone stopped the run at its last time point with "timestep too small".
va ain 0 pwl(0 {vdd} {1n-ramp/2} {vdd} {1n+ramp/2} 0)
rin ain a 1m

* Cell and reference load
xdut a y vdd 0 fsinv_x4
xload y vdd 0 pgate_load

.control
* End off the grid of whole maximum steps
* In a quiet stretch ngspice takes whole maximum steps, and a stop time on
* that grid left a last step of about 1e-22 s, which did not converge with
* the stress probes' 0 V sources in the npn13G2 leads (timestep too small at
* the stop). Steps are 50 ps at most, with the runner's trtol of 1.
tran 1p 6.0025n 0 50p
meas tran vsupply find v(vdd) at=1n

* Time the crossings of Y from A at 50 % (1 ns)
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
