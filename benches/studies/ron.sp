* ron: on-resistance of MP1 and MPS in the full-swing tail of fsinv_x4

* Supply and output
vdd vdd 0 {vdd}
vy y 0 {vdd-0.1}

* MP1 and MPS in series
* These are the sizes of the four-follower netlist. The five-follower
* fsinv_x4 has MP1 and MPS at w=24u ng=6.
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
