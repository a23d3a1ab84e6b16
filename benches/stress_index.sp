* stress_index: fsinv_x4 at the corners of the Liberty index and at the reference load
* Six copies of the cell run side by side in one deck, one for each pair of
* input slew (0.02 ns and 0.75 ns 10-90 %) and load (10 fF, the pgate
* reference load and 1.008 pF). A toggles at the maximum toggle rate
* (100 MHz) for two periods, so every copy makes two rising and two falling
* edges. The figures are those of the stress record that nodal_slice.simulate.bench
* writes for every npn13G2 of every copy. The deck itself prints only the
* supply at the cell (V).

.param half=5n cmin=0.010p cmax=1.008p
.param rfast=0.025n rslow=0.9375n

* Supply
* Feed the rail through 1 mOhm. With an ideal source on the rail, some runs
* stopped with "timestep too small" at a breakpoint, reporting trouble at the
* source branch. The resistor removes that and drops nothing measurable.
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive A with the fastest and slowest slews
* Each input falls through 50 % at 1 ns and 11 ns and rises at 6 ns and
* 16 ns. The run ends before a ramp at 21 ns would start. Each source feeds
* its copies through 1 mOhm, because an ideal source alone stopped runs on the
* extracted netlist with "timestep too small".
vfast afast_in 0 pwl(0 {vdd} {1n-rfast/2} {vdd} {1n+rfast/2} 0 {6n-rfast/2} 0 {6n+rfast/2} {vdd}
+ {11n-rfast/2} {vdd} {11n+rfast/2} 0 {16n-rfast/2} 0 {16n+rfast/2} {vdd})
rfast afast_in afast 1m
vslow aslow_in 0 pwl(0 {vdd} {1n-rslow/2} {vdd} {1n+rslow/2} 0 {6n-rslow/2} 0 {6n+rslow/2} {vdd}
+ {11n-rslow/2} {vdd} {11n+rslow/2} 0 {16n-rslow/2} 0 {16n+rslow/2} {vdd})
rslow aslow_in aslow 1m

* Copies with the fastest slew
xfast_small afast yfast_small vdd 0 fsinv_x4
cfast_small yfast_small 0 {cmin}
xfast_ref afast yfast_ref vdd 0 fsinv_x4
xfast_refload yfast_ref vdd 0 pgate_load
xfast_large afast yfast_large vdd 0 fsinv_x4
cfast_large yfast_large 0 {cmax}

* Copies with the slowest slew
xslow_small aslow yslow_small vdd 0 fsinv_x4
cslow_small yslow_small 0 {cmin}
xslow_ref aslow yslow_ref vdd 0 fsinv_x4
xslow_refload yslow_ref vdd 0 pgate_load
xslow_large aslow yslow_large vdd 0 fsinv_x4
cslow_large yslow_large 0 {cmax}

.control
* End off the grid of whole maximum steps
* In a quiet stretch ngspice takes whole maximum steps, and a stop time on
* that grid left a last step of about 1e-22 s, which did not converge with
* the stress probes' 0 V sources in the npn13G2 leads (timestep too small at
* the stop). Steps are 50 ps at most, with the runner's trtol of 1.
tran 1p 21.0025n 0 50p
meas tran vsupply find v(vdd) at=1n
print vsupply
.endc
.end
