Specification
=============

fsinv_x4
--------

fsinv_x4 is a full-swing BiCMOS inverter, Y = !A, for the 3.3 V I/O supply.
It is the driver stage of the architecture with W = A. MP1 charges the base X
of five npn13G2 emitter followers, which pull Y up, and MN2 pulls Y down. MN1
discharges the base into the emitter. Once Y is high, the feedback inverter
MP5 and MN5 pulls Z low and MPS shunts the base to the emitter, so that MP1
carries Y the last part of the way to IOVDD. A gate capacitance on X (MCXN to
IOVSS and MCXP to IOVDD) limits the edge rate of the base and with it the
collector current. The netlist is ``cells/fsinv_x4.spice``.

Every figure below names the deck in ``benches/`` that produced it and the
corner. The decks were run with ``benches/plain.py`` on the schematic netlist.
Layout parasitics are not included yet.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - A
     - input
     - data in, gates of MP1, MN1 and MN2
   * - Y
     - output
     - Y = !A, full swing
   * - IOVDD
     - supply
     - 3.3 V I/O supply, collectors, pmos bodies
   * - IOVSS
     - ground
     - I/O ground, nmos bodies, npn13G2 substrate

The subcircuit is ``.subckt fsinv_x4 A Y IOVDD IOVSS``.

Supply and corners
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - HBT
     - IOVDD
     - temperature
     - use
   * - tt
     - mos_tt
     - hbt_typ
     - 3.3 V
     - 25 C
     - sign-off, typical
   * - ss
     - mos_ss
     - hbt_wcs
     - 3.0 V
     - 125 C
     - sign-off, swing and slow paths
   * - stress
     - tt, ss and ff (mos_ff, hbt_bcs)
     - as the MOS corner
     - 3.6 V
     - -40 C and 125 C
     - collector current and breakdown

Reference load
~~~~~~~~~~~~~~

The reference load is the pgate net of sg13g2_IOPadOut30mA, built in
``benches/fixtures/pgate_load.sp`` from the kit's own sg13g2_Clamp_P15N15D
with the pad held at IOVDD. Its equivalent capacitance is the charge that
moves the gate from IOVSS to IOVDD divided by IOVDD.

.. list-table::
   :header-rows: 1

   * - corner
     - equivalent capacitance
     - run
   * - tt
     - 504 fF
     - refload.sp, tt
   * - ss
     - 482 fF
     - refload.sp, ss

Load index
~~~~~~~~~~

The Liberty load index runs from 10 fF to twice the reference load at tt.

.. list-table::
   :header-rows: 1

   * - point
     - 1
     - 2
     - 3
     - 4
     - 5
   * - load (pF)
     - 0.010
     - 0.037
     - 0.136
     - 0.504
     - 1.008

Input slew index
~~~~~~~~~~~~~~~~

Slews are 10 % to 90 % times of a straight ramp.

.. list-table::
   :header-rows: 1

   * - point
     - 1
     - 2
     - 3
     - 4
     - 5
   * - slew (ns)
     - 0.02
     - 0.05
     - 0.12
     - 0.30
     - 0.75

The largest slew keeps the extracted cell inside the 33 mV swing margin at ss
with the largest load (10.01 mV at 0.75 ns, swing.sp, ss, the signoff run of
``signoff/nodal-slice.toml`` on commit da2d99c). It should be the
max_transition of pin A.

Toggle rate and half period
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The maximum toggle rate is 100 MHz and the half period is 5 ns. The kit's
sg13g2_io documentation (Input Performance notes) names 100 MHz as the rate
the pad cells are checked for, and the slow-corner propagation delay of
sg13g2_IOPadOut30mA (3.1 ns to 4.3 ns in the kit's slow sg13g2_io Liberty)
would not fit the half period of a faster rate.

Devices
~~~~~~~

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W
     - L
     - ng
   * - MP1
     - sg13_hv_pmos
     - 24 um
     - 0.45 um
     - 6
   * - MN1
     - sg13_hv_nmos
     - 6 um
     - 0.45 um
     - 2
   * - MCXN
     - sg13_hv_nmos (capacitor)
     - 21 um
     - 2 um
     - 6
   * - MCXP
     - sg13_hv_pmos (capacitor)
     - 9 um
     - 2 um
     - 2
   * - Q1 to Q5
     - npn13G2, Nx = 2
     - 
     - 
     - 
   * - MN2
     - sg13_hv_nmos
     - 10 um
     - 0.45 um
     - 3
   * - MPS
     - sg13_hv_pmos
     - 24 um
     - 0.45 um
     - 6
   * - MP5
     - sg13_hv_pmos
     - 1 um
     - 0.45 um
     - 1
   * - MN5
     - sg13_hv_nmos
     - 4 um
     - 0.45 um
     - 1
   * - QD1 to QD4
     - npn13G2, Nx = 1, collector on X, base and emitter on Y (clamp)
     - 
     - 
     - 

The base-collector junctions of QD1 to QD4 clamp the base to the emitter:
they conduct when Y rises above X, as in a fast collapse of IOVDD with Y
low, and hold the reverse VBE of Q1 to Q5. Four devices of one emitter each
give each clamp a single collector contact. The base capacitance leans to
IOVSS (MCXN 21 um, MCXP 9 um), so that a fast power-up lifts the base too
little to pass ICMAX. Both come from the clamp study, where an hv nmos clamp
of up to 128 um did not hold the 0.1 ns step. The cell has no input buffer,
so A must meet its max_transition of 0.75 ns. Much slower input edges fail: Y
crosses 50 % three times and stalls near mid-rail (see the slow input study).

The sizes are those kept by the sizing study (``doc/studies/sizing.rst``,
"Sizings tried at the same depth"). A fifth follower shares the collector
current, so MP1 can slew the base faster with less base capacitance, and the
feedback inverter's stronger nmos turns the shunt on earlier in the rise. At
the same depth (17.58 um against 17.66 um) the rise to 90 % into the
reference load at 0.1 ns falls from 0.885 ns to 0.644 ns and the energy per
cycle at 100 MHz from 11.78 pJ to 10.49 pJ (rise_energy.sp, tt, extracted).
The peak IOVDD current rises from 22.88 mA to 36.73 mA (wire_current,
schematic), which the rail sizing does not cover yet.

Limits and figures
~~~~~~~~~~~~~~~~~~

The limits come from the SG13G2 Process Specification (Bipolar Parameters,
npn13g2) and from the architecture. The first table gives the sign-off rows of
the cell as it is, after extraction, on the 17.295 um layout of the
five-follower sizing that the placer reaches with 1,000 moves. The values come
from the signoff run of ``signoff/nodal-slice.toml`` on commit da2d99c. Each
value is the worst over the conditions of its row.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst value
     - at
   * - voh_short, vol_short
     - 33 mV
     - 10.01 mV, 0.087 mV
     - ss
   * - t_rise90_tt, t_rise90_ss
     - 0.65 ns, 0.98 ns
     - 0.639 ns, 0.955 ns
     - tt, ss
   * - crossings of 50 % per edge
     - exactly 1
     - 1
     - tt, ss, ff
   * - stress_vce_shunted
     - 3.8 V
     - 3.63 V
     - tt
   * - stress_vbe_reverse, stress_vbe_reverse_3v6
     - 1.0 V
     - 0.058 V, 0.065 V
     - ss; ff 3.6 V 125 C
   * - stress_ic_nx, stress_ic_nx_3v6
     - 3.5 mA
     - 1.75 mA, 2.90 mA
     - tt; ff 3.6 V 125 C
   * - fast_step_vbe_reverse, fast_step_vbe_reverse_3v6
     - 1.0 V
     - 0.844 V, 0.896 V
     - tt; ss 3.6 V -40 C
   * - fast_step_ic_nx, fast_step_ic_nx_3v6
     - 3.5 mA
     - 2.46 mA, 3.27 mA
     - tt; ff 3.6 V -40 C
   * - stress_vce_unshunted, stress_vce_unshunted_3v6 (unmet)
     - 1.4 V
     - 3.67 V, 4.04 V
     - tt; ff 3.6 V 125 C
   * - stress_vce_shunted_3v6 (unmet)
     - 3.8 V
     - 4.01 V
     - ff 3.6 V 125 C

The stretch rows of the same run carry no limit and are reported as measured.
Each range is taken over the conditions of its row.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - range
     - conditions
   * - stress_t_over_bvceo
     - longest time one npn13G2 spends above BVCEO while unshunted, over both
       periods of the run
     - 1.28 ns (tt) to 1.87 ns (ss)
     - tt, ss
   * - stress_t_over_bvceo_3v6
     - the same
     - 1.04 ns to 1.86 ns
     - 3.6 V, -40 C and 125 C, tt, ss and ff
   * - stress_ib_at_peak
     - base current at the peak unshunted VCE, positive into the base
     - 0.071 mA (ss) to 0.116 mA (tt)
     - tt, ss
   * - stress_ib_at_peak_3v6
     - the same
     - 0.108 mA to 0.166 mA
     - 3.6 V, -40 C and 125 C, tt, ss and ff
   * - stress_ib_least
     - least base current in any flagged window
     - -0.103 mA (tt) to -0.074 mA (ss)
     - tt, ss
   * - stress_ib_least_3v6
     - the same
     - -0.580 mA to -0.118 mA
     - 3.6 V, -40 C and 125 C, tt, ss and ff

The table below gives the figures of the first sizing, with four followers,
from schematic runs unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst value
     - run
   * - VDD - VOH at the end of the half period, 1.008 pF, 0.75 ns slew
     - 33 mV
     - 19.2 mV
     - swing.sp, ss
   * - VOL at the end of the half period, 1.008 pF, 0.75 ns slew
     - 33 mV
     - 0.005 mV
     - swing.sp, ss
   * - peak IC per npn13G2, 1.008 pF, slews 0.02 ns and 0.75 ns
     - 3.5 mA per Nx unit (7 mA)
     - 5.08 mA
     - stress.sp, ff 3.6 V 125 C
   * - peak IC per npn13G2, model validity
     - 3 mA per Nx unit (6 mA), flagged only
     - 5.08 mA
     - stress.sp, ff 3.6 V 125 C
   * - peak reverse VBE, falling edges
     - 1.0 V
     - 0.072 V
     - stress.sp, ss 3.6 V 125 C
   * - peak reverse VBE, 0.5 ns supply collapse, dip or power-up
     - 1.0 V
     - 0.895 V
     - clamp.sp, ss 3.6 V 125 C
   * - peak reverse VBE, 0.1 ns supply collapse, dip or power-up
     - 1.0 V
     - 0.956 V
     - fast_step.sp after extraction, ss 3.6 V -40 C
   * - peak IC per Nx unit, 0.1 ns supply collapse, dip or power-up
     - 3.5 mA
     - 3.13 mA
     - fast_step.sp after extraction, ff 3.6 V -40 C
   * - peak VCE while unshunted (lower bound, VBE >= V_on)
     - 1.4 V
     - 3.66 V
     - stress.sp, ff 3.6 V 125 C
   * - peak VCE at any instant (upper bound of the shunted peak)
     - 3.8 V
     - 3.67 V
     - stress.sp, ff 3.6 V 125 C
   * - time with VCE above 1.4 V while VBE >= V_on, per period
     - none, reported
     - 0.70 ns
     - stress.sp, ss 3.6 V 125 C
   * - 50 % crossings of Y per edge, every load, 0.75 ns slew
     - exactly 1
     - 1
     - monotonic.sp, tt, ss and 3.6 V runs
   * - rise to 90 % into the reference load, 0.02 ns slew, from A at 50 %
     - 0.87 ns at tt, 1.32 ns at ss (the former guards)
     - 0.865 ns at tt, 1.299 ns at ss (after extraction, 17.66 um layout)
     - rise90.sp, tt and ss

The rise-to-90 % limits guard the rise against regression. With four
followers they were 0.87 ns and 1.32 ns over 0.865 ns and 1.299 ns after
extraction (17.66 um layout). The five-follower sizing rose in 0.624 ns at
tt and 0.935 ns at ss on the 17.58 um layout, so the guards were set again
with the same share of headroom, 0.65 ns and 0.98 ns. On the 17.295 um layout
it rises in 0.639 ns and 0.955 ns, closer to the guards than when they were
set. They are not derived from the timing of the pad. A shunt gate tied to
IOVSS must fail them, and on the 17.295 um layout it gives 0.723 ns at tt
(faults check of the signoff run on commit da2d99c).

After extraction
~~~~~~~~~~~~~~~~

The same decks were run once with ``benches/plain.py`` on
``build/extracted/fsinv_x4.spice``, the netlist that ``signoff extract``
writes from the layout (wiring capacitance only, 14.94 um deep layout, before
the wires were sized for current and the clamps added; the signoff run of
the 17.66 um layout gives 21.1 mV, 0.865 ns and 1.299 ns for the three rows
below).

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
     - run
   * - VDD - VOH at the end of the half period
     - 19.2 mV
     - 17.6 mV
     - swing.sp, ss
   * - rise to 90 % into the reference load
     - 0.834 ns
     - 0.825 ns
     - rise90.sp, tt
   * - rise to 90 % into the reference load
     - 1.238 ns
     - 1.239 ns
     - rise90.sp, ss
   * - 50 % crossings of Y per edge, every load
     - 1
     - 1
     - monotonic.sp, tt and ss

Layout capacitance of the MOS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract`` writes every MOS of the extracted netlist with
``pre_layout=0``. With that flag the kit's MOS model leaves out part of its
gate overlap capacitance and all of its fringe capacitance, which a full
extraction would add back as capacitors. Magic extracts no coupling between
the gate and the source and drain contacts, so the extracted fsinv_x4 holds
only its 15 wiring capacitors. To bound what is missing, you can run the same
extracted netlist with every MOS set to ``pre_layout=1``
(``nodal_slice.simulate.extraction``). Any bench takes it with
``--layout-bound``::

    build/venv/bin/python -m nodal_slice.simulate.bench benches/rise90.sp --cell fsinv_x4 --layout-bound

The pre_layout=1 figures are an upper-side bound. Magic extracts no
gate-to-contact coupling, while pre_layout=1 adds the model's whole overlap
and fringe capacitance on top of the wiring capacitance that Magic did
extract. The Liberty stays on the netlist that signoff simulates, with
``pre_layout=0``.

Every figure below comes from ``benches/studies/extraction_bound.py`` on
commit a850547, which runs each deck through ``nodal_slice.simulate.bench``
at the corner's own supply and temperature. The extracted netlist is that of
the 17.295 um layout, written by ``make`` and ``signoff extract
signoff/nodal-slice.toml`` on the same commit. The schematic runs with the
kit's default ``pre_layout=1`` and without wiring capacitance. Pin A is the
larger of its rise and fall capacitance. Delays run from A at 50 % with a
0.02 ns input slew into the pgate reference load.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - extracted, pre_layout=0 (signoff)
     - extracted, pre_layout=1
     - schematic
     - deck
   * - pin A capacitance
     - tt
     - 88.4 fF
     - 115.2 fF
     - 90.9 fF
     - pin_cap_extracted.sp
   * - pin A capacitance
     - ss
     - 85.0 fF
     - 111.1 fF
     - 86.5 fF
     - pin_cap_extracted.sp
   * - rise to 90 %
     - tt
     - 0.639 ns
     - 0.690 ns
     - 0.609 ns
     - rise90.sp
   * - rise to 90 %
     - ss
     - 0.955 ns
     - 1.032 ns
     - 0.901 ns
     - rise90.sp
   * - rise delay to 50 %
     - tt
     - 198.2 ps
     - 213.1 ps
     - 179.3 ps
     - refload_delay.sp
   * - rise delay to 50 %
     - ss
     - 293.9 ps
     - 315.5 ps
     - 265.2 ps
     - refload_delay.sp
   * - fall delay to 50 %
     - tt
     - 251.8 ps
     - 266.4 ps
     - 234.4 ps
     - refload_delay.sp
   * - fall delay to 50 %
     - ss
     - 342.4 ps
     - 362.1 ps
     - 314.8 ps
     - refload_delay.sp

Pin A grows by about 30 % at the bound and the rise to 90 % by 8 %. At the bound
the rise to 90 % would miss both guards (0.65 ns at tt and 0.98 ns at ss),
which are set over the netlist that signoff simulates. The open item stands
in the pending list. The extraction bound study gives the ff figures and a
hand check of pin A.

Timing at the reference load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are the Liberty's entries at 0.504 pF, a capacitor in place of
the pgate net, at three input slews. The source is
``lib/nodal_slice_tt_3p3V_25C.lib`` and ``lib/nodal_slice_ss_3p0V_125C.lib``,
which ``nodal_slice.characterise`` writes from the extracted netlist. These
were written by ``make characterise`` and copied by ``make views`` on commit
47c2021, from the 17.295 um layout. Delays
run from A at 50 % to Y at 50 %, and slews are the 10 % to 90 % times of Y.
The Verilog model carries the tt delays at 0.12 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - input slew
     - rise delay
     - fall delay
     - rise slew
     - fall slew
   * - tt
     - 0.02 ns
     - 197.8 ps
     - 273.1 ps
     - 622.7 ps
     - 570.5 ps
   * - tt
     - 0.12 ns
     - 223.7 ps
     - 290.1 ps
     - 622.4 ps
     - 568.7 ps
   * - tt
     - 0.75 ns
     - 370.0 ps
     - 414.9 ps
     - 685.1 ps
     - 692.6 ps
   * - ss
     - 0.02 ns
     - 293.5 ps
     - 381.8 ps
     - 951.0 ps
     - 860.3 ps
   * - ss
     - 0.12 ns
     - 317.0 ps
     - 402.3 ps
     - 950.6 ps
     - 857.8 ps
   * - ss
     - 0.75 ns
     - 471.7 ps
     - 547.4 ps
     - 990.1 ps
     - 934.0 ps

The capacitance of pin A is 88.4 fF at tt and 84.9 fF at ss, from the same
libraries. With four followers it was 91.0 fF and 87.6 fF (17.66 um layout),
and the rise delay at 0.12 ns was 337.5 ps at tt against 223.7 ps now, while
the fall delay, with MN2 at 10 um in place of 12 um, was 258.2 ps against
290.1 ps now. The libraries are written with the settings of the simulation
cost study.

Known misses
~~~~~~~~~~~~

- The unshunted rise is unmet. Every rising edge of Y leaves each npn13G2
  unshunted while VCE is above BVCEO (1.4 V): up to 3.76 V at tt, 3.46 V at
  ss, 4.14 V at 3.6 V and 125 C (tt, ss and ff) on the 14.94 um layout, and
  3.77 V at tt, 3.46 V at ss and 4.14 V at 3.6 V on the 17.66 um layout
  with its wires sized for current and its clamps (signoff run of
  ``signoff/nodal-slice.toml``), for 0.25 ns to 0.49 ns an
  edge, with up to 4.69 mA of collector current in the window (ff, 3.6 V,
  125 C) and the base current reversed down to -0.61 mA. Three to six of the
  six index copies are flagged on falling edges as well (up to 3.36 V, 0.85 mA,
  0.67 ns). This is the breakdown hazard of the architecture, which no sizing
  removes. Every flagged edge is listed in the unshunted rise study, from
  stress_index.sp after extraction (signoff run at tt, ss and 3.6 V, and
  ``nodal_slice.simulate.bench`` at ff). The five-follower sizing gives 3.67 V at tt,
  3.37 V at ss and 3.95 V to 4.04 V at 3.6 V on the 17.295 um layout (signoff
  run of ``signoff/nodal-slice.toml`` on commit da2d99c). The stretch rows of
  that run, under Limits and figures, give the time above BVCEO and the base
  current.
- At 3.6 V, a 0.02 ns falling input pulls Y as far as 0.54 V below IOVSS through
  the gate-drain capacitance of MN2 and MN1 when the load is small (10 fF).
  VCE then reaches 3.95 V to 4.04 V while the base is still shunted, against
  BVCBO 3.8 V (stress_index.sp after extraction, tt and ss at -40 C and
  125 C, signoff run, 14.94 um layout), and 3.90 V to 4.06 V on the
  17.66 um layout at tt, ss and ff (signoff run of
  ``signoff/nodal-slice.toml``). With the settings of the simulation cost
  study, whose 50 ps steps with trtol 1 find the short peak that a fixed 5 ps
  step missed by up to 81 mV, the same layout gives 3.96 V to 4.11 V
  (``make check`` on the tree of that study). The 3.67 V of stress.sp in the
  table above was taken with the largest load only. At the corners' own
  supplies the shunted peak is 3.70 V at tt, 3.40 V at ss and 3.97 V at ff,
  whose own supply is 3.6 V. The five-follower sizing gives 3.92 V to 4.01 V
  at 3.6 V, and 3.63 V at tt and 3.33 V at ss, on the 17.295 um layout
  (signoff run of ``signoff/nodal-slice.toml`` on commit da2d99c).
- Without the clamps, a 0.1 ns supply collapse with Y low into a grounded
  1.008 pF gave up to 1.86 V of reverse VBE, and a 0.1 ns power-up up to
  7.65 mA per device (clamp.sp with tedge = 0.1 ns, schematic). With them,
  the fast_step rows hold after extraction at every stress condition. On the
  17.66 um layout reverse VBE was 0.83 V to 0.96 V (worst ss 3.6 V -40 C) and
  the collector current 1.80 mA to 3.13 mA per Nx unit (worst ff 3.6 V
  -40 C), signoff run of ``signoff/nodal-slice.toml`` (0.83 V to 0.96 V and
  1.79 mA to 3.11 mA with the settings of the simulation cost study). On the
  17.295 um layout they are 0.79 V to 0.90 V (worst ss 3.6 V -40 C) and
  1.71 mA to 3.27 mA (worst ff 3.6 V -40 C), signoff run on commit da2d99c.
  For that run the bench feeds the supply of each copy through 0.1 Ohm, not
  1 mOhm, and solves with ngspice's Sparse solver, because with 1 mOhm feeds
  the 17.295 um layout stopped every run. The clamps conduct outside the VBE
  and VCE range that the npn13G2 model card states.
- Input slews above about 1.3 ns, outside the index, miss the swing margin at
  ss (39.7 mV at 1.5 ns, swing.sp, ss, a figure of the four-follower sizing).
