* stress_index: fsinv_x4 at the index corners and the reference load

.param half=5n cmin=0.010p cmax=1.008p
.param rfast=0.025n rslow=0.9375n

* Supply
* Feed the rail through 1 mOhm, because an ideal source stopped some runs
* with "timestep too small" at a breakpoint.
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive A with the fastest and slowest slews
* Feed each input through 1 mOhm, because an ideal source alone stopped runs
* on the extracted netlist with "timestep too small".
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
* End off the grid of whole 50 ps steps
* A stop on that grid left a last step of about 1e-22 s, which did not
* converge with the 0 V stress probes in the npn13G2 leads.
tran 1p 21.0025n 0 50p
meas tran vsupply find v(vdd) at=1n
print vsupply
.endc
.end
