* supply: charge per edge and peak supply current of fsinv_x4

.param half=5n cmax=1.008p
.param rfast=0.025n rslow=0.9375n

* Supplies, one pair per copy
* Feed each rail through 1 mOhm, because ideal sources stopped some runs with
* "timestep too small" at a breakpoint.
vddf vddfs 0 {vdd}
rddf vddfs vddf 1m
vssf vssfs 0 0
rssf vssfs vssf 1m
vdds vddss 0 {vdd}
rdds vddss vdds 1m
vsss vssss 0 0
rsss vssss vsss 1m

* Drive A, fastest and slowest slew
vfast afast vssf pulse({vdd} 0 {1n-rfast/2} {rfast} {rfast} {half-rfast} {2*half})
vslow aslow vsss pulse({vdd} 0 {4n-rslow/2} {rslow} {rslow} {half-rslow} {2*half})

* Cells and largest Liberty loads
* Return each load to its own copy's IOVSS, so that the IOVSS source also
* carries the load current of the rising edge.
xfast afast yfast vddf vssf fsinv_x4
cfast yfast vssf {cmax}
xslow aslow yslow vdds vsss fsinv_x4
cslow yslow vsss {cmax}

.control
tran 1p 24n 0 5p

* Find the ramp starts of A
meas tran vsupply find v(vddf) at=1n
let vhigh = 0.999 * vsupply
let vlow = 0.001 * vsupply
meas tran tf2 when v(afast)=$&vhigh fall=2
meas tran tf3 when v(afast)=$&vhigh fall=3
meas tran tfu when v(afast)=$&vlow rise=2
meas tran ts2 when v(aslow)=$&vhigh fall=2
meas tran ts3 when v(aslow)=$&vhigh fall=3
meas tran tsu when v(aslow)=$&vlow rise=2

* Charge per edge and peak currents
meas tran qrf integ i(vddf) from=$&tf2 to=$&tfu
meas tran qff integ i(vddf) from=$&tfu to=$&tf3
meas tran qrs integ i(vdds) from=$&ts2 to=$&tsu
meas tran qfs integ i(vdds) from=$&tsu to=$&ts3
meas tran ipvf min i(vddf) from=$&tf2 to=$&tf3
meas tran ipvs min i(vdds) from=$&ts2 to=$&ts3
meas tran ipsf max i(vssf) from=$&tf2 to=$&tf3
meas tran ipss max i(vsss) from=$&ts2 to=$&ts3

* Report the worse copy
* Negate the IOVDD figures, because the current flows out of the source.
let q_rise = -1e12 * min(qrf, qrs)
let q_fall = -1e12 * min(qff, qfs)
let q_period = -1e12 * min(qrf + qff, qrs + qfs)
let i_vdd_peak = -1e3 * min(ipvf, ipvs)
let i_vss_peak = 1e3 * max(ipsf, ipss)
let i_vdd_average = q_period * 1e-12 * 100e6 * 1e3
print q_rise q_fall q_period i_vdd_peak i_vss_peak i_vdd_average
.endc
.end
