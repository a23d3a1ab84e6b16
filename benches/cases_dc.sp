* cases_dc: static levels of the router's case cells
* Every case cell is an inverter from A to Y. Each is placed twice, with A
* at IOVSS and at IOVDD, so that a device that the router swapped or joined
* wrongly shows as an output short of its rail. Figures in mV, the worst
* over the cells: voh_short (VDD - VOH with A low) and vol (VOL with A high).

* Supply
vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Case cells, input low then high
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

.control
op

* Worst shortfall of each level over the cells
let highs = vector(8)
let lows = vector(8)
let highs[0] = v(vdd) - v(ynd0)
let highs[1] = v(vdd) - v(ypd0)
let highs[2] = v(vdd) - v(ysr0)
let highs[3] = v(vdd) - v(ypt0)
let highs[4] = v(vdd) - v(ynb0)
let highs[5] = v(vdd) - v(ypb0)
let highs[6] = v(vdd) - v(ysb0)
let highs[7] = v(vdd) - v(ytb0)
let lows[0] = v(ynd1)
let lows[1] = v(ypd1)
let lows[2] = v(ysr1)
let lows[3] = v(ypt1)
let lows[4] = v(ynb1)
let lows[5] = v(ypb1)
let lows[6] = v(ysb1)
let lows[7] = v(ytb1)
let voh_short = 1000 * vecmax(abs(highs))
let vol = 1000 * vecmax(abs(lows))
print voh_short vol
.endc
.end
