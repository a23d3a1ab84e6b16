* cases_dc: static levels of the router's case cells

* Supply
vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Inverter cases, input low then high
xnd0 0 ynd0 vdd 0 n_drain_rail
xnd1 high ynd1 vdd 0 n_drain_rail
xpd0 0 ypd0 vdd 0 p_drain_rail
xpd1 high ypd1 vdd 0 p_drain_rail
xsr0 0 ysr0 vdd 0 source_rail
xsr1 high ysr1 vdd 0 source_rail
xpt0 0 ypt0 vdd 0 p_source_tap
xpt1 high ypt1 vdd 0 p_source_tap
xnb0 0 ynb0 vdd 0 n_drain_rail_band2
xnb1 high ynb1 vdd 0 n_drain_rail_band2
xpb0 0 ypb0 vdd 0 p_drain_rail_band2
xpb1 high ypb1 vdd 0 p_drain_rail_band2
xsb0 0 ysb0 vdd 0 source_rail_band2
xsb1 high ysb1 vdd 0 source_rail_band2
xtb0 0 ytb0 vdd 0 two_band
xtb1 high ytb1 vdd 0 two_band

* mux_core (A B S Y): S low passes A, S high passes B
xmx0 0 high 0 ymx0 vdd 0 mux_core
xmx1 high 0 0 ymx1 vdd 0 mux_core
xmx2 high 0 high ymx2 vdd 0 mux_core
xmx3 0 high high ymx3 vdd 0 mux_core

* latch_core (D G Q), transparent: Q = D
* The held state is not checked, because a latch held opaque has two
* operating points and needs a transient to settle one.
xlc0 0 high ylc0 vdd 0 latch_core
xlc1 high high ylc1 vdd 0 latch_core

.control
op

* Worst shortfall of each level over the cells
let highs = vector(11)
let lows = vector(11)
let highs[0] = v(vdd) - v(ynd0)
let highs[1] = v(vdd) - v(ypd0)
let highs[2] = v(vdd) - v(ysr0)
let highs[3] = v(vdd) - v(ypt0)
let highs[4] = v(vdd) - v(ynb0)
let highs[5] = v(vdd) - v(ypb0)
let highs[6] = v(vdd) - v(ysb0)
let highs[7] = v(vdd) - v(ytb0)
let highs[8] = v(vdd) - v(ymx1)
let highs[9] = v(vdd) - v(ymx3)
let highs[10] = v(vdd) - v(ylc1)
let lows[0] = v(ynd1)
let lows[1] = v(ypd1)
let lows[2] = v(ysr1)
let lows[3] = v(ypt1)
let lows[4] = v(ynb1)
let lows[5] = v(ypb1)
let lows[6] = v(ysb1)
let lows[7] = v(ytb1)
let lows[8] = v(ymx0)
let lows[9] = v(ymx2)
let lows[10] = v(ylc0)
let voh_short = 1000 * vecmax(abs(highs))
let vol = 1000 * vecmax(abs(lows))
print voh_short vol
.endc
.end
