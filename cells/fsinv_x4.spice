* fsinv_x4: Y = !A, full-swing BiCMOS inverter with a feedback-switched base shunt
.subckt fsinv_x4 A Y IOVDD IOVSS

* Drive the base, discharge it into the emitter
* MP1 sets both the slew of the base and the tail of the rising edge, which
* runs through MP1 and MPS in series once the shunt is on.
XMP1 X A IOVDD IOVDD sg13_hv_pmos w=24u l=0.45u ng=6 m=1
XMN1 X A Y IOVSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1

* Limit the base slew rate
* This gate capacitance holds the npn13G2 peak collector current into the
* largest Liberty load below ICMAX. MP1 cannot do it alone, because it must
* also be strong enough for the full-swing tail through MPS. It is split
* between IOVSS and IOVDD, with less of it on IOVDD (9 um against 21 um), so
* that a fast step on either rail drags the base only part of the way, and a
* 0.1 ns power-up lifts it too little to pass ICMAX.
XMCXN IOVSS X IOVSS IOVSS sg13_hv_nmos w=21u l=2u ng=6 m=1
XMCXP IOVDD X IOVDD IOVDD sg13_hv_pmos w=9u l=2u ng=2 m=1

* Pull up through emitter followers
* Five devices share the collector current, so that MP1 can slew the base
* faster than it could with four.
XQ1 IOVDD X Y IOVSS npn13G2 Nx=2
XQ2 IOVDD X Y IOVSS npn13G2 Nx=2
XQ3 IOVDD X Y IOVSS npn13G2 Nx=2
XQ4 IOVDD X Y IOVSS npn13G2 Nx=2
XQ5 IOVDD X Y IOVSS npn13G2 Nx=2

* Pull down
XMN2 Y A IOVSS IOVSS sg13_hv_nmos w=10u l=0.45u ng=3 m=1

* Shunt base to emitter while Y is high
XMPS X Z Y IOVDD sg13_hv_pmos w=24u l=0.45u ng=6 m=1

* Clamp the base to the emitter
* The base-collector junctions of four npn13G2 (Nx = 1) from Y to X, each
* with its emitter on its base. They conduct when Y rises above X, and in
* normal operation they see the forward VBE of Q1 to Q5 in reverse, well
* under BVCBO.
XQD1 X Y Y IOVSS npn13G2 Nx=1
XQD2 X Y Y IOVSS npn13G2 Nx=1
XQD3 X Y Y IOVSS npn13G2 Nx=1
XQD4 X Y Y IOVSS npn13G2 Nx=1

* Invert Y onto the shunt gate
* The nmos is the stronger, so that the shunt turns on earlier in the rise
* and the tail starts sooner.
XMP5 Z Y IOVDD IOVDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN5 Z Y IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1

.ends fsinv_x4
