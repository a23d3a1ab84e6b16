* refload: equivalent capacitance of the pgate reference load

* Supply and load
vdd vdd 0 {vdd}
xload g vdd 0 pgate_load

* Sweep the gate up and down with 2 ns ramps
vg g 0 pwl(0 0 1n 0 3n {vdd} 20n {vdd} 22n 0 40n 0)

.control
tran 5p 40n
meas tran qup integ i(vg) from=0.5n to=19.5n
meas tran qdown integ i(vg) from=19.5n to=39.5n
meas tran vsupply find v(vdd) at=1n
let cref_up = -1e15 * qup / vsupply
let cref_down = 1e15 * qdown / vsupply
print cref_up cref_down
.endc
.end
