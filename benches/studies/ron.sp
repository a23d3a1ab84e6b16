* ron: on-resistance of MP1 and MPS in the full-swing tail of fsinv_x4
* MP1 and MPS are drawn here with the sizes of cells/fsinv_x4.spice, in
* series from IOVDD to Y with both gates at 0 V, as they are once Z has
* fallen. Y is held 0.1 V below the rail, inside the last 0.7 V of the tail.
* The tail closes from 0.7 V to 33 mV short in (r_mp1 + r_mps) x C x
* ln(0.7 V / 33 mV), with C the largest Liberty load (1.008 pF).
* Figures: r_mp1, r_mps (Ohm), tail_ns (ns).

* Supply and output
vdd vdd 0 {vdd}
vy y 0 {vdd-0.1}

* MP1 and MPS in series
xmp1 x 0 vdd vdd sg13_hv_pmos w=18u l=0.45u ng=4 m=1
xmps x 0 y vdd sg13_hv_pmos w=32u l=0.45u ng=8 m=1

.control
op
let itail = i(vy)
let r_mp1 = (v(vdd) - v(x)) / itail
let r_mps = (v(x) - v(y)) / itail
let tail_ns = 1e9 * (r_mp1 + r_mps) * 1.008e-12 * ln(0.7 / 0.033)
print r_mp1 r_mps tail_ns
.endc
.end
