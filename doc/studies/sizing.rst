Sizing of the fsinv_x4 driver stage
===================================

fsinv_x4 is the driver stage of the architecture with W = A. MP1 drives the
base X, four npn13G2 (Nx = 2) pull Y up as emitter followers, MN2 pulls Y down,
MN1 discharges the base into the emitter, and MPS, switched by the feedback
inverter MP5 and MN5 through Z, shunts the base to the emitter once Y is high.
The netlist is ``cells/fsinv_x4.spice``.

Each figure names the deck in ``benches/`` that produced it and the corner. The
decks were run with ``benches/plain.py`` on the schematic netlist. The corner
tt is mos_tt with hbt_typ, ss is mos_ss with hbt_wcs, and ff is mos_ff with
hbt_bcs. Runs without a supply and temperature use the sign-off values (tt at
3.3 V and 25 C, ss at 3.0 V and 125 C). Loads and slews are those of the
Liberty index in the loads study.

Goals
-----

.. list-table::
   :header-rows: 1

   * - goal
     - condition
     - limit
   * - \(a) peak IC per npn13G2
     - 1.008 pF, 3.6 V, -40 C and 125 C, tt, ss and ff, smallest and largest slew
     - 7 mA (ICMAX 3.5 mA per Nx unit)
   * - \(b) full swing
     - 1.008 pF, ss, 5 ns half period
     - VOL and VDD - VOH within 33 mV
   * - \(c) reverse VBE on falling edges
     - as (a)
     - 1.0 V (BVEBO)
   * - \(d) area
     - 80 um slice, shallow depth
     - widths of tens of um

Why the base needs a slew limit
-------------------------------

The architecture's devices alone cannot meet (a) and (b) together. The npn
collector current follows the edge rate of X times the load, and X has so
little capacitance that even a weak MP1 slews it in about 100 ps. The tail of
the rising edge, on the other hand, runs through MP1 and MPS in series, so MP1
must be strong. The two study netlists below, in ``benches/studies/``, show
both ends.

.. list-table:: Architecture devices only
   :header-rows: 1

   * - netlist
     - MP1
     - npn13G2
     - peak IC, ff 3.6 V -40 C
     - peak IC, ff 3.6 V 125 C
     - VDD - VOH, ss
   * - fsinv_x4_weak_drive
     - 1 um
     - 8
     - 6.7 mA
     - 10.7 mA
     - 969 mV
   * - fsinv_x4_no_base_cap
     - 18 um
     - 4
     - 20.7 mA
     - 21.0 mA
     - 6.5 mV

Runs: stress.sp at the named condition, swing.sp at ss.

fsinv_x4 therefore adds a gate capacitance on X, MCXN (sg13_hv_nmos, gate on
X, 18 um x 2 um, to IOVSS) and MCXP (sg13_hv_pmos, gate on X, 22 um x 2 um, to
IOVDD). It limits the edge rate of X to the MP1 current over about 0.2 pF, and
with it the collector current into the largest load. The capacitance is split
between the rails because a capacitor tied to one rail drags the base with
that rail in a fast supply step (see the clamp study). MCXN and MCXP are not in
the device table of the architecture, which needs a row for them.

Chosen sizes
------------

Every MOS is at L = 0.45 um, the 3.3 V minimum (Gat.a3), except the two
capacitors, whose longer gate gives more capacitance per contact.

.. list-table:: fsinv_x4 devices
   :header-rows: 1

   * - device
     - type
     - from
     - to
     - gate
     - W
     - L
     - ng
   * - MP1
     - sg13_hv_pmos
     - IOVDD
     - X
     - A
     - 18 um
     - 0.45 um
     - 4
   * - MN1
     - sg13_hv_nmos
     - X
     - Y
     - A
     - 6 um
     - 0.45 um
     - 2
   * - MCXN
     - sg13_hv_nmos
     - IOVSS
     - IOVSS
     - X
     - 18 um
     - 2 um
     - 4
   * - MCXP
     - sg13_hv_pmos
     - IOVDD
     - IOVDD
     - X
     - 22 um
     - 2 um
     - 5
   * - Q1 to Q4
     - npn13G2, Nx = 2
     - C = IOVDD
     - E = Y
     - B = X
     - 
     - 
     - 
   * - MN2
     - sg13_hv_nmos
     - Y
     - IOVSS
     - A
     - 12 um
     - 0.45 um
     - 3
   * - MPS
     - sg13_hv_pmos
     - X
     - Y
     - Z
     - 32 um
     - 0.45 um
     - 8
   * - MP5
     - sg13_hv_pmos
     - IOVDD
     - Z
     - Y
     - 2 um
     - 0.45 um
     - 1
   * - MN5
     - sg13_hv_nmos
     - Z
     - IOVSS
     - Y
     - 2 um
     - 0.45 um
     - 1

Bodies are at IOVSS for every nmos and at IOVDD for every pmos. No finger is
wider than 4.5 um. The npn13G2 instances use the form of the kit's model
(``XQ1 C B E SUB npn13G2 Nx=2``), one instance per device, with the substrate
at IOVSS. There is no clamp diode (see the clamp study).

Collector current and breakdown figures
---------------------------------------

stress.sp drives one copy of the cell with the smallest and one with the
largest Liberty slew into 1.008 pF for two periods at 100 MHz, and reports the
worse copy. The four devices carry equal currents in the schematic.

.. list-table:: stress.sp, 1.008 pF, slews 0.02 ns and 0.75 ns
   :header-rows: 1

   * - condition
     - V_on (V)
     - peak IC per device (mA)
     - peak reverse VBE (V)
     - peak VCE while VBE >= V_on (V)
     - peak VCE (V)
     - time over 1.4 V while VBE >= V_on (ns)
   * - tt
     - 0.668
     - 2.84
     - 0.061
     - 3.34
     - 3.36
     - 0.34
   * - ss
     - 0.533
     - 1.80
     - 0.064
     - 3.04
     - 3.05
     - 0.59
   * - tt 3.6 V -40 C
     - 0.757
     - 3.79
     - 0.059
     - 3.65
     - 3.66
     - 0.30
   * - tt 3.6 V 125 C
     - 0.522
     - 4.35
     - 0.071
     - 3.65
     - 3.66
     - 0.63
   * - ss 3.6 V -40 C
     - 0.763
     - 3.13
     - 0.060
     - 3.64
     - 3.66
     - 0.34
   * - ss 3.6 V 125 C
     - 0.533
     - 3.65
     - 0.072
     - 3.65
     - 3.66
     - 0.70
   * - ff 3.6 V -40 C
     - 0.752
     - 4.45
     - 0.060
     - 3.65
     - 3.67
     - 0.28
   * - ff 3.6 V 125 C
     - 0.514
     - 5.08
     - 0.070
     - 3.66
     - 3.67
     - 0.59

The worst collector current is 5.08 mA per device (ff, 3.6 V, 125 C), which
meets ICMAX (7 mA) and stays below the 6 mA model-validity flag. The fast
corner at the hot end is the worst, not the cold end that the architecture
names. With a 2.5 ns input slew, outside the index, the peak currents are the
same within 0.01 mA (stress.sp with ``--set rslow=3.125n``).

The peak reverse VBE on the falling edges is at most 0.072 V against 1.0 V.

The time over 1.4 V covers the second period of each copy, both edges. With
the largest slew the falling edge adds some, because MP1 still drives X while
MN2 pulls Y down. The base current at the peak unshunted VCE is forward, 0.047
mA to 0.084 mA (stress.sp, every condition above).

Full swing
----------

swing.sp drives A with the largest Liberty slew at 100 MHz into 1.008 pF and
samples Y at the start of the next input ramp.

.. list-table:: swing.sp, 1.008 pF, 0.75 ns slew
   :header-rows: 1

   * - condition
     - VOL (mV)
     - VDD - VOH (mV)
   * - tt
     - below 0.01
     - 1.3
   * - ss
     - 0.005
     - 19.2
   * - ss 3.6 V 125 C
     - 0.001
     - 12.8

The hand check of goal (b) uses the on-resistance of MP1 and MPS in series
once Z has fallen (studies/ron.sp). At ss they are 471 ohm and 269 ohm, so the
tail closes from 0.7 V to 33 mV short in (471 + 269) ohm x 1.008 pF x
ln(0.7 / 0.033) = 2.28 ns, inside the 5 ns half period. At tt the same figure
is 1.41 ns.

Rise into the reference load
----------------------------

.. list-table:: rise90.sp, pgate reference load, 0.02 ns slew, times from A at 50 %
   :header-rows: 1

   * - netlist
     - corner
     - to 50 % (ns)
     - to 60 % (ns)
     - to 70 % (ns)
     - to 90 % (ns)
   * - fsinv_x4
     - tt
     - 0.298
     - 0.354
     - 0.486
     - 0.834
   * - fsinv_x4
     - ss
     - 0.434
     - 0.523
     - 0.675
     - 1.238
   * - MPS gate tied to IOVSS
     - tt
     - 0.371
     - 0.489
     - 0.618
     - 0.937
   * - MPS gate tied to IOVSS
     - ss
     - 0.522
     - 0.694
     - 0.886
     - 1.388

With the shunt always on, MPS steals base current from the start of the edge,
while its early tail partly makes up for it near the rail. The rise to 90 %
therefore moves by only 12 %, but the rise to 60 % moves by 33 % to 38 %. The
fault entry that ties the shunt gate to IOVSS should target t_rise60 (or
t_rise70) rather than t_rise90, with the limit set after extraction. With the
shunt gate tied to IOVDD the rise never reaches 90 % and swing.sp reads
VOL 2.0 V and VDD - VOH 0.54 V at ss, because X stays high and Q1 fights MN2.

Area
----

The four npn13G2 take about 34 um of the 80 um width (8.55 um each). The MOS
devices add up to 74 um of pmos and 38 um of nmos width in fingers of at most
4.5 um, which is 13 pmos and 6 nmos fingers at 0.45 um plus 9 capacitor
fingers at 2 um. These are rough figures from the device sizes, not a
placement.

Known misses
------------

- Peak VCE while VBE is at or above V_on is 3.04 V to 3.66 V on every rising
  edge, against the 1.4 V BVCEO limit, at every condition above. This is the
  unshunted rise that the architecture lists as a known miss. The figure only
  counts instants with VBE >= V_on, so it is a lower bound of the peak VCE
  while unshunted.
- The per-device collector currents in stress.sp are read from the schematic's
  device paths, so the bench needs the schematic netlist (``--schematic``)
  until the characteriser writes its own stress record.
