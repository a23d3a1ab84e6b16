* cinv_yard_cap: hv CMOS inverter with the input capacitance of fsinv_x4, for the yardstick study
* A yardstick, not a library cell. It carries the name and ports of
* fsinv_x4 so that the benches and decks run it unchanged. The pmos is twice
* as wide as the nmos, and the pair is sized so that pin A takes the charge
* of fsinv_x4's own pin A (MP1, MN1 and MN2) on the schematic.
.subckt fsinv_x4 A Y IOVDD IOVSS

* Pull up
XMP Y A IOVDD IOVDD sg13_hv_pmos w=25u l=0.45u ng=6 m=1

* Pull down
XMN Y A IOVSS IOVSS sg13_hv_nmos w=12.5u l=0.45u ng=3 m=1

.ends fsinv_x4
