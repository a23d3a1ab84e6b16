Sizing of the fsinv_x4 driver stage
===================================

fsinv_x4 is the driver stage of the architecture with W = A. MP1 drives the
base X, four npn13G2 (Nx = 2) pull Y up as emitter followers, MN2 pulls Y down,
MN1 discharges the base into the emitter, and MPS, switched by the feedback
inverter MP5 and MN5 through Z, shunts the base to the emitter once Y is high.
The netlist is ``cells/fsinv_x4.spice``.

The sections up to "Sizings tried at the same depth" describe the first
sizing, with four followers, and the runs made on it. The cell now has the
sizing kept at the end of this study ("The pick"), with five followers.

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
must be strong. The two study netlists below show both ends. You write them,
and every other study netlist, into ``build/studies/variants/`` with
``build/venv/bin/python benches/studies/variants.py``.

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

First sizes
-----------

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

Sizings tried at the same depth
-------------------------------

The slice is 80 um wide whatever the devices, so a sizing may spend width as
long as the placer still reaches the depth of the former layout, 17.66 um.
This section looks for the sizing with the shortest rise to 90 % into the
reference load that keeps every specification row that held with four
followers, at no more depth. The three rows that failed with four followers
(stress_vce_unshunted, stress_vce_unshunted_3v6 and stress_vce_shunted_3v6)
are reported but do not decide.

The rise and the energy come from ``benches/studies/rise_energy.sp`` at tt:
A toggles at 100 MHz with a 0.1 ns slew into the pgate reference load, the
rise is timed on the third rising edge of Y from A at 50 %, and the energy is
drawn from the cell's own IOVDD over the third period. The load's own
C VDD^2 is 5.49 pJ (504 fF at 3.3 V).

.. list-table:: Where the stage stands, rise_energy.sp at tt
   :header-rows: 1

   * - netlist
     - to 50 % (ns)
     - to 90 % (ns)
     - energy per cycle (pJ)
     - run
   * - fsinv_x4, schematic
     - 0.312
     - 0.873
     - 11.13
     - ``benches/plain.py``, commit 7f9201c
   * - fsinv_x4, extracted (17.66 um layout)
     - 0.333
     - 0.885
     - 11.78
     - ``nodal_slice.simulate.bench``, commit 7f9201c

How the edge is made
~~~~~~~~~~~~~~~~~~~~

A waveform run of the schematic at tt (the same deck with a ``wrdata`` line
added, not kept) shows two parts. X rises at the MP1 current over the base
capacitance and Y follows one VBE below. At 0.5 ns after A, X has flattened
near 3.0 V and Y stands at 2.29 V (69 %). Z starts to fall from about 0.3 ns,
and the rest of the way to 90 % (2.97 V) runs through MP1 and MPS in series,
which takes another 0.36 ns. MP1 therefore sets both parts, and the
single-change runs in the table below agree. MP1 at 24 um takes the rise to
90 % from 0.873 ns to 0.718 ns, and half the base capacitance, which lets MP1
slew X faster in the same way, takes it to 0.692 ns.

MP1 cannot grow alone. It raises the collector current into 1.008 pF in
stress_index.sp, and in the power-up of fast_step.sp with A low it is on and
lifts the base with IOVDD. At 24 um with four npn13G2 the fast_step peak is
3.71 mA per Nx unit (ff, 3.6 V, -40 C) against ICMAX (3.5 mA). A fifth
npn13G2 shares that current. In the former layout the npn13G2 band already
runs from 1.24 um to 76.65 um of the 80 um, so a fifth device pushes MOS
devices or clamps into the MOS band, and that band must give up width. The
base capacitance therefore drops to three quarters (MCXN 21 um, MCXP 9 um, the
same split) and MPS to 24 um. A sixth device costs depth: the screening
layout of q6_mp1_30_mn5_4 came out at 18.79 um.

The other devices behave as follows in the single-change runs:

- MPS is best near 24 um. Wider, the rise slows (0.922 ns at 48 um and
  0.984 ns at 64 um), which points to the capacitance it adds on X and Z.
  Narrower, the tail slows and the energy rises (1.066 ns and 16.12 pJ at
  8 um).
- MN5 at 4 um lowers the threshold of the feedback inverter, so the shunt
  turns on earlier in the rise (0.862 ns). At 8 um the rise slows again
  (0.894 ns), and at 1 um it is slowest (0.947 ns). MP5 at 1 um saves a
  little energy.
- MN1 and MN2 do not move the rise. A smaller MN1 (3 um) costs energy
  (12.65 pJ), and a larger MN2 (18 um) costs energy too (11.88 pJ). MN2 at
  10 um in q5_h lowered the stress_index collector current from 3.34 mA to
  3.24 mA per Nx unit against q5_a.
- More npn13G2 with nothing else changed slow the rise a little (0.876 ns with
  five), which points to the base capacitance they add.

Results
~~~~~~~

Every netlist is ``build/studies/variants/fsinv_x4_size_NAME.spice``, the
former fsinv_x4 (commit 7f9201c, written as ``fsinv_x4_former``) with the
changes named. Every figure in the table below is
from the schematic with ``benches/plain.py``. The rise and the energy are from
rise_energy.sp at tt. The collector current and the reverse VBE are the worst
of the stress record over the conditions run. For most variants these are
only the conditions where the four-follower stage's worst lies (stress_index.sp at ff, 3.6 V,
125 C, and fast_step.sp at ff and ss, 3.6 V, -40 C). The four-follower fsinv_x4 and
q5_a, q5_g, q5_h, q5_i and q5_h_mp1_26 ran at every condition of the index,
and give their worst there. A blank cell was not run.

The depths are from ``nodal_slice.build --layout-only`` on a screening
currents file, made from the committed one by scaling each MOS terminal with
its width and copying the figures of Q1 to the new npn13G2. It was not a
wire_current run, so it only ranks the candidates. The depth in parentheses
is that of the pick, built with its own wire_current run.

.. list-table:: Sizings tried, schematic
   :header-rows: 1

   * - netlist
     - changes
     - rise to 50 % (ns)
     - rise to 90 % (ns)
     - energy (pJ)
     - stress_index IC per Nx (mA)
     - fast_step IC per Nx (mA)
     - fast_step reverse VBE (V)
     - depth (um)
   * - fsinv_x4 (four followers)
     - 
     - 0.312
     - 0.873
     - 11.13
     - 2.53
     - 3.27
     - 0.948
     - 17.66
   * - q5
     - 5 npn13G2
     - 0.314
     - 0.876
     - 11.17
     - 
     - 
     - 
     - 
   * - q6
     - 6 npn13G2
     - 0.316
     - 0.879
     - 11.21
     - 
     - 
     - 
     - 
   * - mp1_24
     - MP1 24 um
     - 0.244
     - 0.718
     - 11.19
     - 3.14
     - 3.71
     - 0.947
     - 
   * - mps_8
     - MPS 8 um
     - 0.307
     - 1.066
     - 16.12
     - 
     - 
     - 
     - 
   * - mps_16
     - MPS 16 um
     - 0.309
     - 0.900
     - 12.55
     - 
     - 
     - 
     - 
   * - mps_24
     - MPS 24 um
     - 0.311
     - 0.866
     - 11.22
     - 
     - 
     - 
     - 
   * - mps_48
     - MPS 48 um
     - 0.316
     - 0.922
     - 11.75
     - 
     - 
     - 
     - 
   * - mps_64
     - MPS 64 um
     - 0.318
     - 0.984
     - 12.38
     - 
     - 
     - 
     - 
   * - cap_half
     - MCXN 14 um, MCXP 6 um
     - 0.194
     - 0.692
     - 9.38
     - 
     - 
     - 
     - 
   * - nocap_mp1_9
     - MP1 9 um, no MCXN, no MCXP
     - 0.106
     - 0.721
     - 7.52
     - 
     - 
     - 
     - 
   * - mp1_36_capx2
     - MP1 36 um, MCXN 56 um, MCXP 24 um
     - 0.294
     - 0.746
     - 17.09
     - 
     - 
     - 
     - 
   * - mn5_1
     - MN5 1 um
     - 0.312
     - 0.947
     - 11.11
     - 
     - 
     - 
     - 
   * - mn5_4
     - MN5 4 um
     - 0.313
     - 0.862
     - 11.28
     - 
     - 
     - 
     - 
   * - mn5_8
     - MN5 8 um
     - 0.316
     - 0.894
     - 11.49
     - 
     - 
     - 
     - 
   * - mp5_1
     - MP5 1 um
     - 0.312
     - 0.870
     - 11.05
     - 
     - 
     - 
     - 
   * - mp5_4
     - MP5 4 um
     - 0.312
     - 0.879
     - 11.33
     - 
     - 
     - 
     - 
   * - mn1_3
     - MN1 3 um
     - 0.310
     - 0.870
     - 12.65
     - 
     - 
     - 
     - 
   * - mn1_9
     - MN1 9 um
     - 0.315
     - 0.877
     - 11.19
     - 
     - 
     - 
     - 
   * - mn2_18
     - MN2 18 um
     - 0.312
     - 0.874
     - 11.88
     - 
     - 
     - 
     - 
   * - mp1_24_mps48
     - MP1 24 um, MPS 48 um
     - 0.247
     - 0.760
     - 11.80
     - 
     - 
     - 
     - 
   * - mps_16_mn5_4
     - MPS 16 um, MN5 4 um
     - 0.309
     - 0.933
     - 12.73
     - 
     - 
     - 
     - 
   * - mp1_24_mn5_4
     - MP1 24 um, MN5 4 um
     - 0.245
     - 0.689
     - 11.34
     - 3.13
     - 3.71
     - 0.932
     - 
   * - q5_mp1_24
     - 5 npn13G2, MP1 24 um
     - 0.245
     - 0.720
     - 11.23
     - 2.74
     - 3.32
     - 0.937
     - 
   * - q5_cap75
     - 5 npn13G2, MCXN 21 um, MCXP 9 um
     - 0.255
     - 0.786
     - 10.29
     - 2.84
     - 3.15
     - 0.939
     - 
   * - q5_mp1_24_cap75
     - 5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um
     - 0.201
     - 0.654
     - 10.34
     - 3.36
     - 3.25
     - 0.928
     - 
   * - q5_mp1_30
     - 5 npn13G2, MP1 30 um
     - 0.205
     - 0.634
     - 11.29
     - 3.22
     - 3.38
     - 0.932
     - 
   * - q6_mp1_30
     - 6 npn13G2, MP1 30 um
     - 0.206
     - 0.635
     - 11.33
     - 2.85
     - 2.78
     - 0.937
     - 
   * - q6_cap_half
     - 6 npn13G2, MCXN 14 um, MCXP 6 um
     - 0.198
     - 0.698
     - 9.45
     - 3.45
     - 3.16
     - 0.912
     - 
   * - q6_mp1_30_mn5_4
     - 6 npn13G2, MP1 30 um, MN5 4 um
     - 0.207
     - 0.595
     - 11.53
     - 2.86
     - 2.85
     - 0.915
     - 18.79
   * - q5_mp1_30_mn5_4
     - 5 npn13G2, MP1 30 um, MN5 4 um
     - 0.206
     - 0.593
     - 11.47
     - 3.23
     - 3.30
     - 0.925
     - 18.68
   * - q5_mp1_24_cap75_mn5_4
     - 5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um, MN5 4 um
     - 0.202
     - 0.621
     - 10.40
     - 3.19
     - 3.27
     - 0.915
     - 17.91
   * - q5_a
     - 5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.200
     - 0.631
     - 10.09
     - 3.34
     - 3.37
     - 0.914
     - 17.78
   * - q5_b
     - 5 npn13G2, MP1 24 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.244
     - 0.704
     - 11.50
     - 2.75
     - 3.21
     - 0.926
     - 
   * - q5_c
     - 5 npn13G2, MP1 22 um, MCXN 21 um, MCXP 9 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.216
     - 0.673
     - 10.08
     - 3.35
     - 3.33
     - 0.920
     - 18.33
   * - q5_d
     - 5 npn13G2, MP1 27 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.223
     - 0.650
     - 11.53
     - 2.98
     - 3.03
     - 0.928
     - 18.49
   * - q5_e
     - 5 npn13G2, MP1 24 um, MCXN 24 um, MCXP 8 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.207
     - 0.647
     - 10.34
     - 3.33
     - 3.45
     - 0.924
     - 
   * - q5_f
     - 5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um, MPS 24 um, MP5 1 um, MN5 3 um
     - 0.200
     - 0.629
     - 10.03
     - 3.33
     - 3.46
     - 0.922
     - 
   * - q5_g
     - 5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um, MPS 20 um, MP5 1 um, MN5 4 um
     - 0.200
     - 0.648
     - 10.21
     - 3.43
     - 3.33
     - 0.917
     - 17.48
   * - q5_h
     - 5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um, MN2 10 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.201
     - 0.630
     - 10.01
     - 3.24
     - 3.37
     - 0.908
     - 17.675 (17.58)
   * - q5_i
     - 5 npn13G2, MP1 22 um, MCXN 20 um, MCXP 8 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.205
     - 0.656
     - 9.87
     - 3.37
     - 3.34
     - 0.917
     - 17.54
   * - q5_j
     - 5 npn13G2, MP1 24 um, MN1 4 um, MCXN 21 um, MCXP 9 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.199
     - 0.629
     - 10.76
     - 3.49
     - 3.23
     - 0.913
     - 
   * - q5_h_mn5_5
     - 5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um, MN2 10 um, MPS 24 um, MP5 1 um, MN5 5 um
     - 0.201
     - 0.637
     - 10.02
     - 3.25
     - 3.34
     - 0.912
     - 
   * - q5_h_mn5_3
     - 5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um, MN2 10 um, MPS 24 um, MP5 1 um, MN5 3 um
     - 0.200
     - 0.629
     - 9.97
     - 3.33
     - 3.28
     - 0.925
     - 17.53
   * - q5_h_mps_28
     - 5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um, MN2 10 um, MPS 28 um, MP5 1 um, MN5 4 um
     - 0.202
     - 0.621
     - 10.15
     - 3.22
     - 3.38
     - 0.908
     - 17.97
   * - q5_h_mp1_26
     - 5 npn13G2, MP1 26 um, MCXN 21 um, MCXP 9 um, MN2 10 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.189
     - 0.598
     - 10.03
     - 3.54
     - 3.32
     - 0.914
     - 18.38
   * - q5_h_mn1_5
     - 5 npn13G2, MP1 24 um, MN1 5 um, MCXN 21 um, MCXP 9 um, MN2 10 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.200
     - 0.629
     - 10.00
     - 3.38
     - 3.36
     - 0.915
     - 
   * - q5_h_mn2_8
     - 5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um, MN2 8 um, MPS 24 um, MP5 1 um, MN5 4 um
     - 0.200
     - 0.630
     - 9.98
     - 3.25
     - 3.23
     - 0.915
     - 

The five-device sizings at MP1 30 um rise fastest (0.593 ns for
q5_mp1_30_mn5_4), and q5_mp1_24_cap75_mn5_4 reaches 0.621 ns, but their
screening layouts were 18.68 um and 17.91 um deep. Of the sizings that placed
within or near 17.66 um on the screening currents (q5_g at 17.48 um, q5_i at
17.54 um and q5_h at 17.675 um), q5_h rises fastest. It was given its own
currents file, with which it placed at 17.58 um.

The six q5_h_* sizings each move one device of q5_h. Only MP1 at 26 um
(0.598 ns) and MPS at 28 um (0.621 ns) rise sooner, and their
screening layouts were 18.38 um and 17.97 um deep. MP1 at 26 um also takes
stress_ic_nx to 3.54 mA per Nx unit (schematic, ff, 3.6 V, 125 C), over
ICMAX. MN5 at 3 um placed at 17.53 um but rises within 1 ps of q5_h.

.. list-table:: Candidates at every condition of the index, schematic
   :header-rows: 1

   * - figure
     - fsinv_x4 (four followers)
     - q5_a
     - q5_g
     - q5_h
     - q5_i
   * - t_rise90, rise90.sp at tt (ns)
     - 0.850
     - 0.608
     - 0.626
     - 0.606
     - 0.634
   * - t_rise90, rise90.sp at ss (ns)
     - 1.263
     - 0.900
     - 0.923
     - 0.899
     - 0.939
   * - voh_short, worst (mV)
     - 21.08
     - 9.28
     - 13.28
     - 9.25
     - 11.96
   * - vol_short, worst (mV)
     - 0.004
     - 0.002
     - 0.001
     - 0.015
     - 0.002
   * - 50 % crossings per edge, fewest and most
     - 1 and 1
     - 1 and 1
     - 1 and 1
     - 1 and 1
     - 1 and 1
   * - stress_vce_shunted, tt and ss (V)
     - 3.736
     - 3.732
     - 3.736
     - 3.719
     - 3.764
   * - stress_vbe_reverse, every condition (V)
     - 0.100
     - 0.140
     - 0.143
     - 0.144
     - 0.140
   * - stress_ic_nx, every condition (mA)
     - 2.53
     - 3.34
     - 3.43
     - 3.24
     - 3.37
   * - fast_step reverse VBE, every condition (V)
     - 0.948
     - 0.914
     - 0.917
     - 0.908
     - 0.917
   * - fast_step IC per Nx, every condition (mA)
     - 3.27
     - 3.37
     - 3.33
     - 3.37
     - 3.34
   * - stress_vce_unshunted, tt and ss (V)
     - 3.854
     - 3.850
     - 3.856
     - 3.833
     - 3.861
   * - stress_vce_unshunted, 3.6 V (V)
     - 4.244
     - 4.249
     - 4.256
     - 4.231
     - 4.255
   * - stress_vce_shunted, 3.6 V (V)
     - 4.112
     - 4.111
     - 4.227
     - 4.116
     - 4.129

Runs: swing.sp and monotonic.sp at tt, ss and ff; stress_index.sp and
fast_step.sp at tt and ss and at 3.6 V, -40 C and 125 C, at tt, ss and ff.
Every one of them holds every row that held with four followers. The worst collector
currents lie at ff, 3.6 V (125 C for stress_index.sp, -40 C for
fast_step.sp), and the worst reverse VBE in fast_step.sp at 3.6 V, -40 C.

The pick
~~~~~~~~

The pick is q5_h, now ``cells/fsinv_x4.spice``: five npn13G2 (Nx = 2), MP1
24 um, MCXN 21 um, MCXP 9 um, MN2 10 um, MPS 24 um, MP5 1 um and MN5 4 um,
with MN1 and the four clamps as before. Its wire_current run (108 runs, on
the netlist of commit e1d4579) gave the currents file, and the build placed it
at 17.58 um. The placer put two of the clamps in the MOS band. The device
table under First sizes above gives the former sizing, and the specification
gives this one.

.. list-table:: The pick after extraction against the four-follower layout
   :header-rows: 1

   * - figure
     - limit
     - four followers (17.66 um)
     - q5_h (17.58 um)
   * - rise to 50 %, rise_energy.sp at tt (ns)
     - 
     - 0.333
     - 0.214
   * - rise to 90 %, rise_energy.sp at tt (ns)
     - 
     - 0.885
     - 0.644
   * - energy per cycle, rise_energy.sp at tt (pJ)
     - 
     - 11.78
     - 10.49
   * - voh_short, worst of tt, ss and ff (mV)
     - 33
     - 21.02
     - 9.60
   * - vol_short, worst of tt, ss and ff (mV)
     - 33
     - 0.0074
     - 0.033
   * - t_rise90_tt (ns)
     - 0.87, now 0.65
     - 0.865
     - 0.624
   * - t_rise90_ss (ns)
     - 1.32, now 0.98
     - 1.299
     - 0.935
   * - 50 % crossings per edge, tt, ss and ff
     - exactly 1
     - 1
     - 1
   * - stress_vce_shunted, tt and ss (V)
     - 3.8
     - 3.698
     - 3.643
   * - stress_vbe_reverse, tt and ss (V)
     - 1.0
     - 0.063
     - 0.056
   * - stress_vbe_reverse_3v6 (V)
     - 1.0
     - 0.068
     - 0.063
   * - stress_ic_nx, tt and ss (mA)
     - 3.5
     - 1.37
     - 1.77
   * - stress_ic_nx_3v6 (mA)
     - 3.5
     - 2.33
     - 2.96
   * - fast_step_vbe_reverse, tt and ss (V)
     - 1.0
     - 0.895
     - 0.845
   * - fast_step_vbe_reverse_3v6 (V)
     - 1.0
     - 0.956
     - 0.897
   * - fast_step_ic_nx, tt and ss (mA)
     - 3.5
     - 2.41
     - 2.50
   * - fast_step_ic_nx_3v6 (mA)
     - 3.5
     - 3.11
     - 3.29
   * - stress_vce_unshunted, tt and ss (V), known miss
     - 1.4
     - 3.767
     - 3.678
   * - stress_vce_unshunted_3v6 (V), known miss
     - 1.4
     - 4.143
     - 4.049
   * - stress_vce_shunted_3v6 (V), known miss
     - 3.8
     - 4.109
     - 4.023

Runs: the spec rows are from ``signoff run`` of ``signoff/nodal-slice.toml``
(the four-follower stage's with ``--only spec`` on the layout of commit 7f9201c, the pick's in
the whole run after ``make characterise`` and ``make views``). The rise and
energy rows are from ``nodal_slice.simulate.bench`` on each extraction.

Every row that held still holds. The pick rises to 90 % 27 % sooner and draws
11 % less energy per cycle. What it draws above the load's own 5.49 pJ falls
from 6.29 pJ to 5.00 pJ. The three known misses all move down, by 0.086 V to
0.094 V, and still fail. The margins that shrink are the collector currents,
2.96 mA against 3.5 mA in stress_index.sp and 3.29 mA in fast_step.sp, both at
ff, 3.6 V.

Consequences outside the rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The planted fault that ties the shunt gate to IOVSS rises to 90 % in
  0.717 ns after extraction (signoff faults check), 15 % slower than the pick
  but under the former 0.87 ns guard. The guards were set over the former
  extracted values, so they were set again over the pick's (0.624 ns at tt,
  0.935 ns at ss) with the same share of headroom: 0.65 ns at tt and 0.98 ns
  at ss. The fault is then caught by t_rise90_tt (0.717 ns against 0.65 ns,
  signoff run on the tree of the merge). The two shunt fault patches were
  rewritten against the new netlist, because their context no longer matched.
- The peak IOVDD current in the wire_current run rises from 22.88 mA to
  36.73 mA (ff, 3.6 V, 125 C, 0.02 ns into 1.008 pF), and that of Y from
  18.17 mA to 30.51 mA, because the base now slews faster into the largest
  load. The Metal3 rails are sized for 20.2 mA, so the rail peak item is
  further from being met. The router placed 62 Via2 on IOVDD, where 21 are
  needed for the drop budget (13 before).
- In the tt Liberty at 0.504 pF and 0.12 ns, the rise delay falls from
  0.337 ns to 0.219 ns and the fall delay grows from 0.258 ns to 0.285 ns,
  with MN2 at 10 um. The capacitance of A falls from 90.95 fF to 86.21 fF.
- The characteriser failed its transient operating point at ss on the pick's
  extraction with Sparse 1.3 (0.02 ns into 0.01 pF, timestep too small at a
  clamp). Its decks now solve with KLU, as the bench runner's do.
