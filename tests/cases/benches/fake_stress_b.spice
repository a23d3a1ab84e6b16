* fake_stress_b: stand-in for fsinv_x4 with forced npn13G2 bias events that depend on A
.subckt fsinv_x4 A Y IOVDD IOVSS
* Forward-bias envelopes from 16.2 ns, held inside wider envelopes for Y so
* that VCE is steady while VBE is above turn-on
vhigh eh IOVSS pwl(0 0 16.2n 0 16.22n 1 16.5n 1 16.52n 0)
vlow el IOVSS pwl(0 0 16.2n 0 16.22n 1 16.4n 1 16.42n 0)
vyhigh yh IOVSS pwl(0 0 16.1n 0 16.12n 1 16.55n 1 16.57n 0)
vylow yl IOVSS pwl(0 0 16.1n 0 16.12n 1 16.45n 1 16.47n 0)
* Reverse-bias envelope from 16.7 ns
vrev er IOVSS pwl(0 0 16.7n 0 16.72n 1 16.8n 1 16.82n 0)
* Copy with A high at the events: VCE 1.50 V, reverse VBE 1.10 V
* Copy with A low at the events: VCE 1.45 V, reverse VBE 1.05 V
bsel sel IOVSS v = v(A) > 0.5 * v(IOVDD) ? 1 : 0
by Y IOVSS v = v(sel) * v(yh) * (v(IOVDD) - 1.50) + (1 - v(sel)) * v(yl) * (v(IOVDD) - 1.45)
+ + v(er) * 1.2
bx X Y v = 0.9 * (v(sel) * v(eh) + (1 - v(sel)) * v(el)) - v(er) * (v(sel) * 1.10 + (1 - v(sel)) * 1.05)
XQ1 IOVDD X Y IOVSS npn13G2 Nx=2
XQ2 IOVDD X Y IOVSS npn13G2 Nx=2
XQ3 IOVDD X Y IOVSS npn13G2 Nx=2
XQ4 IOVDD X Y IOVSS npn13G2 Nx=2
.ends fsinv_x4
