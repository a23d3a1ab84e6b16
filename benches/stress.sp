* stress: peak npn13G2 figures of fsinv_x4 into the largest Liberty load

.param half=5n cmax=1.008p
.param rfast=0.025n rslow=0.9375n

* Supply
* Feed the rail through 1 mOhm, because an ideal source stopped some runs
* with "timestep too small" at a breakpoint.
vdd vsupply 0 {vdd}
rsupply vsupply vdd 1m

* Drive A, fastest and slowest slew
vfast afast 0 pulse({vdd} 0 {1n-rfast/2} {rfast} {rfast} {half-rfast} {2*half})
vslow aslow 0 pulse({vdd} 0 {4n-rslow/2} {rslow} {rslow} {half-rslow} {2*half})

* Cells and largest Liberty loads
xfast afast yfast vdd 0 fsinv_x4
cfast yfast 0 {cmax}
xslow aslow yslow vdd 0 fsinv_x4
cslow yslow 0 {cmax}

* Turn-on reference device
vcaux caux 0 1
vbaux baux 0 0.7
xqaux caux baux 0 0 npn13G2 Nx=2

.control
* Save device currents
* These are the schematic's device paths, so the current figures need the
* schematic netlist.
save all
+ @q.xfast.xq1.qnpn13g2[ic] @q.xfast.xq2.qnpn13g2[ic] @q.xfast.xq3.qnpn13g2[ic] @q.xfast.xq4.qnpn13g2[ic]
+ @q.xslow.xq1.qnpn13g2[ic] @q.xslow.xq2.qnpn13g2[ic] @q.xslow.xq3.qnpn13g2[ic] @q.xslow.xq4.qnpn13g2[ic]
+ @q.xfast.xq1.qnpn13g2[ib] @q.xslow.xq1.qnpn13g2[ib]

* Find V_on at this corner
dc vbaux 0.3 1.1 0.0005
let icaux = -i(vcaux)
meas dc von find v(baux) when icaux=2e-6
set vonv = "$&von"

tran 1p 24n 0 5p

* VBE, VCE and unshunted instants
let vbe_f = v(xfast.x) - v(yfast)
let vce_f = v(vdd) - v(yfast)
let on_f = vbe_f ge $vonv
let vceon_f = vce_f * on_f
let over_f = on_f * (vce_f gt 1.4)
let rev_f = -vbe_f
let vbe_s = v(xslow.x) - v(yslow)
let vce_s = v(vdd) - v(yslow)
let on_s = vbe_s ge $vonv
let vceon_s = vce_s * on_s
let over_s = on_s * (vce_s gt 1.4)
let rev_s = -vbe_s

* Peak collector current per device
meas tran icf1 max @q.xfast.xq1.qnpn13g2[ic]
meas tran icf2 max @q.xfast.xq2.qnpn13g2[ic]
meas tran icf3 max @q.xfast.xq3.qnpn13g2[ic]
meas tran icf4 max @q.xfast.xq4.qnpn13g2[ic]
meas tran ics1 max @q.xslow.xq1.qnpn13g2[ic]
meas tran ics2 max @q.xslow.xq2.qnpn13g2[ic]
meas tran ics3 max @q.xslow.xq3.qnpn13g2[ic]
meas tran ics4 max @q.xslow.xq4.qnpn13g2[ic]

* Voltage peaks
meas tran revf max rev_f
meas tran revs max rev_s
meas tran vceonf max vceon_f
meas tran vceons max vceon_s
meas tran vcepkf max vce_f
meas tran vcepks max vce_s

* Time above BVCEO, second period
meas tran vsupply find v(vdd) at=1n
let vhigh = 0.999 * vsupply
meas tran tf2 when v(afast)=$&vhigh fall=2
meas tran tf3 when v(afast)=$&vhigh fall=3
meas tran ts2 when v(aslow)=$&vhigh fall=2
meas tran ts3 when v(aslow)=$&vhigh fall=3
meas tran overf integ over_f from=$&tf2 to=$&tf3
meas tran overs integ over_s from=$&ts2 to=$&ts3

* Base current at the worst unshunted instant
* Pick the nearest sample by hand, because device vectors have no time scale
* for a find.
meas tran tpkf max_at vceon_f
meas tran tpks max_at vceon_s
let distf = abs(time - tpkf)
let dists = abs(time - tpks)
let atf = distf le vecmin(distf)
let ats = dists le vecmin(dists)
let ibf = mean(@q.xfast.xq1.qnpn13g2[ib] * atf) / mean(atf)
let ibs = mean(@q.xslow.xq1.qnpn13g2[ib] * ats) / mean(ats)

* Report the worse copy in the row's units
let ic_q1 = 1000 * max(icf1, ics1)
let ic_q2 = 1000 * max(icf2, ics2)
let ic_q3 = 1000 * max(icf3, ics3)
let ic_q4 = 1000 * max(icf4, ics4)
let vbe_rev_peak = max(revf, revs)
let vce_on_peak = max(vceonf, vceons)
let vce_peak = max(vcepkf, vcepks)
let t_over_bvceo = 1e9 * max(overf, overs)
let ib_at_vce_on_peak = 1000 * ((vceonf ge vceons) * ibf + (vceonf lt vceons) * ibs)
echo "von = $vonv"
print ic_q1 ic_q2 ic_q3 ic_q4 vbe_rev_peak vce_on_peak vce_peak t_over_bvceo ib_at_vce_on_peak
.endc
.end
