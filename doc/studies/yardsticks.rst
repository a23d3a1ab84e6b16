CMOS yardsticks for fsinv_x4
============================

fsinv_x4 pulls Y up through four npn13G2 emitter followers and down through
an sg13_hv_nmos. To judge what the bipolar pull-up buys, it is compared here
with two plain hv CMOS inverters. They are yardsticks for this study, not
library cells, and are never drawn in the library. Each netlist names its
subcircuit fsinv_x4 with the ports A, Y, IOVDD and IOVSS, so that every deck
and tool of the project runs it unchanged. You write both into
``build/studies/variants/`` with
``build/venv/bin/python benches/studies/variants.py``.

.. list-table:: Yardsticks
   :header-rows: 1

   * - netlist
     - pmos (sg13_hv_pmos)
     - nmos (sg13_hv_nmos)
     - sized for
   * - ``build/studies/variants/cinv_yard_cap.spice``
     - 25 um
     - 12.5 um
     - the input capacitance of fsinv_x4 on the schematic
   * - ``build/studies/variants/cinv_yard_depth.spice``
     - 294 um (six of 49 um)
     - 147 um (three of 49 um)
     - the largest layout no deeper than fsinv_x4 (17.66 um)

Both use L = 0.45 um and a pmos twice as wide as the nmos. The nmos of the
first one is close to the pull-down of fsinv_x4 (MN2, 12 um).

Unless a figure says extracted, every figure below is from the schematic
netlist, run with ``benches/plain.py`` at the corner's own supply and
temperature (tt at 3.3 V and 25 C, ss at 3.0 V and 125 C). The yardsticks
have no layout parasitics, so fsinv_x4 is compared on its schematic too. Its
extracted netlist (``build/extracted/fsinv_x4.spice`` from the 17.66 um layout
of commit 7f9201c) is given beside it where it was run.

Input capacitance
-----------------

``benches/studies/pin_cap.sp`` measures pin A as the characteriser defines
pin capacitance. A falls at 0.2 ns and rises 8 ns later, the charge into A
over each 8 ns window is divided by the swing, and the largest of four copies
at the corners of the Liberty index (0.02 ns and 0.75 ns, 10 fF and
1.008 pF) is taken. On the extracted fsinv_x4 the deck gives 91.3 fF at tt and
87.6 fF at ss, where the committed Liberty holds 91.0 fF and 87.6 fF.

.. list-table:: Pin A capacitance, pin_cap.sp
   :header-rows: 1

   * - netlist
     - tt
     - ss
   * - fsinv_x4, schematic
     - 82.8 fF
     - 78.8 fF
   * - fsinv_x4, extracted
     - 91.3 fF
     - 87.6 fF
   * - cinv_yard_cap
     - 82.6 fF
     - 78.5 fF
   * - cinv_yard_depth
     - 956.3 fF
     - 909.5 fF

The gates on A of fsinv_x4 are MP1 (18 um), MN1 (6 um) and MN2 (12 um).
cinv_yard_cap was sized to them in three runs of pin_cap.sp at tt: 24 um and
12 um gave 79.3 fF, 25.2 um and 12.6 um gave 83.2 fF, and 25 um and 12.5 um
were kept. They are 0.3 % below fsinv_x4 at tt and 0.4 % below at ss.

Depth
-----

The depth of a yardstick comes from the project's own flow, run on a folder
that holds the netlist as ``fsinv_x4.spice`` and a copy of
``cells/cells.toml``. ``benches/studies/yard_depth.py`` writes that folder
under ``build/yard/depth/``, runs ``nodal_slice.simulate.wire_current`` on it (108
schematic runs with 27 stress reference runs, two at a time) and then
``nodal_slice.build --layout-only`` (seed 1, 200 moves), and reads the depth
from the build's report. The GDS and currents of these builds stay in
``build/`` and are not committed. cinv_yard_cap was built the same way by
hand.

The candidates keep the 2:1 ratio of cinv_yard_cap. Each device is split
into equal parallel pieces, which the placer can order among the others. The
first trial with pieces of 75 um failed to build (below), and every
candidate after it uses pieces of at most 50 um.

.. list-table:: Candidate layouts, yard_depth.py
   :header-rows: 1

   * - pmos
     - nmos
     - pieces
     - depth
   * - 25 um
     - 12.5 um
     - one each
     - 6.99 um, one band (cinv_yard_cap)
   * - 150 um
     - 75 um
     - 2 and 1
     - build failed
   * - 200 um
     - 100 um
     - 4 and 2
     - 13.32 um, one band
   * - 276 um
     - 138 um
     - 6 and 3
     - 16.855 um, one band
   * - 288 um
     - 144 um
     - 6 and 3
     - build failed
   * - 294 um
     - 147 um
     - 6 and 3
     - 17.36 um, one band (cinv_yard_depth)
   * - 297 um
     - 148.5 um
     - 6 and 3
     - build failed
   * - 300 um
     - 150 um
     - 6 and 3
     - 17.765 um, one band

A build stops when the netlist-order baseline cannot be routed, whatever the
placer's search finds. All three failures above were of that kind, with too
few Via2 on the IOVSS rail for its current (8 placed against 32 needed with
the nmos in one 75 um piece, 46 against 65 at 288 um and 48 against 67 at
297 um). The depth is therefore not a smooth function of size, and those
candidates have none. cinv_yard_depth is the largest candidate that built no
deeper than 17.66 um. The next candidate that built, 300 um, is 0.105 um too
deep. The wire_current runs of the 276 um, 294 um and 297 um candidates took
734 s, 707 s and 600 s of ngspice CPU time.

Rise and energy
---------------

``benches/studies/rise_energy.sp`` drives A at 0.1 ns into the pgate
reference load at 100 MHz. The rise times are those of the third rising edge
of Y from A at 50 %, and the energy is what the cell draws from IOVDD over the
third period.

.. list-table:: rise_energy.sp, pgate reference load, 0.1 ns
   :header-rows: 1

   * - netlist
     - corner
     - rise to 50 %
     - rise to 90 %
     - energy per cycle
   * - fsinv_x4, schematic
     - tt
     - 0.312 ns
     - 0.873 ns
     - 11.13 pJ
   * - fsinv_x4, schematic
     - ss
     - 0.447 ns
     - 1.283 ns
     - 9.05 pJ
   * - fsinv_x4, extracted
     - tt
     - 0.333 ns
     - 0.884 ns
     - 11.78 pJ
   * - fsinv_x4, extracted
     - ss
     - 0.481 ns
     - 1.318 ns
     - 9.74 pJ
   * - cinv_yard_cap
     - tt
     - 0.236 ns
     - 0.441 ns
     - 5.95 pJ
   * - cinv_yard_cap
     - ss
     - 0.338 ns
     - 0.647 ns
     - 4.70 pJ
   * - cinv_yard_depth
     - tt
     - 0.056 ns
     - 0.085 ns
     - 10.30 pJ
   * - cinv_yard_depth
     - ss
     - 0.071 ns
     - 0.113 ns
     - 7.60 pJ

Note that the deck drives A from an ideal source. The charge that the
depth yardstick's pin A takes (11 times that of fsinv_x4) is not counted in
its energy or its delay.

Swing
-----

.. list-table:: swing.sp, ss, 1.008 pF, 0.75 ns
   :header-rows: 1

   * - netlist
     - VDD - VOH
     - VOL
   * - fsinv_x4, schematic
     - 21.1 mV
     - 0.004 mV
   * - fsinv_x4, extracted
     - 21.0 mV
     - 0.007 mV
   * - cinv_yard_cap
     - 0.026 mV
     - below 0.001 mV
   * - cinv_yard_depth
     - 0.53 mV
     - below 0.001 mV

The limit is 33 mV for both. The yardsticks pull Y up through a channel
alone, with no VBE to make up through a shunt.

Into the largest load
---------------------

``benches/studies/rise_load.sp`` runs seventeen copies side by side, driven
at 0.1 ns, into 0.1 pF to 1.5 pF in steps of 0.1 pF, into 1.008 pF and into a
load that can be set. Times run from A at 50 % and are of the second period.

.. list-table:: rise_load.sp, 1.008 pF, 0.1 ns
   :header-rows: 1

   * - netlist
     - corner
     - rise to 50 %
     - rise to 90 %
     - fall to 50 %
   * - fsinv_x4, schematic
     - tt
     - 0.313 ns
     - 1.266 ns
     - 0.382 ns
   * - fsinv_x4, schematic
     - ss
     - 0.449 ns
     - 1.896 ns
     - 0.524 ns
   * - fsinv_x4, extracted
     - tt
     - 0.334 ns
     - 1.257 ns
     - 0.398 ns
   * - fsinv_x4, extracted
     - ss
     - 0.483 ns
     - 1.906 ns
     - 0.549 ns
   * - cinv_yard_cap
     - tt
     - 0.382 ns
     - 0.832 ns
     - 0.287 ns
   * - cinv_yard_cap
     - ss
     - 0.578 ns
     - 1.286 ns
     - 0.399 ns
   * - cinv_yard_depth
     - tt
     - 0.070 ns
     - 0.120 ns
     - 0.057 ns
   * - cinv_yard_depth
     - ss
     - 0.092 ns
     - 0.170 ns
     - 0.075 ns

The rise of fsinv_x4 to 50 % hardly moves with load (0.310 ns at 0.1 pF and
0.315 ns at 1.5 pF, tt, schematic), because the gate capacitance on X sets
the edge rate of the base. Its rise to 90 % is slower than that of
cinv_yard_cap at every load of the sweep (1.568 ns against 1.211 ns at
1.5 pF, tt), because the tail runs through MP1 and MPS.

Crossover load
--------------

The crossover is the load above which fsinv_x4 rises to 50 % sooner than the
yardstick. For cinv_yard_cap it was found between two points of the sweep
by linear interpolation (``benches/studies/crossover.py`` on the two run
logs), and a run with the set load at the crossover gave rise times within
0.6 ps of each other. For cinv_yard_depth it lies beyond the sweep, so it was
found by bisection with the set load, timing the first rise from the
operating point (``rise50_cx1``), because at 10 pF and above Y does not settle
within the half period. At 1 pF the first and second rise of fsinv_x4 differ
by 0.3 ps.

.. list-table:: Load above which fsinv_x4 rises to 50 % first, 0.1 ns input
   :header-rows: 1

   * - yardstick
     - against fsinv_x4
     - tt
     - ss
   * - cinv_yard_cap
     - schematic
     - 0.80 pF
     - 0.76 pF
   * - cinv_yard_cap
     - extracted
     - 0.86 pF
     - 0.82 pF
   * - cinv_yard_depth
     - schematic
     - 12.73 to 12.81 pF
     - 13.11 to 13.20 pF
   * - cinv_yard_depth
     - extracted
     - 13.75 to 13.83 pF
     - 14.22 to 14.31 pF

The bisection stopped once the interval was under 0.1 pF, so those rows
give the interval (``crossover.py --bisect``, run folders under
``build/yard/crossover/``).

Both crossovers of cinv_yard_cap lie inside the range of the Liberty index,
so fsinv_x4 rises sooner only at its largest loads, by 69 ps at 1.008 pF (tt,
schematic). Those of cinv_yard_depth lie at more than twelve times the
largest Liberty load, where fsinv_x4 is not characterised and its collector
current was not checked. Inside the index the depth yardstick rises to 50 %
more than four times sooner (0.070 ns against 0.313 ns at 1.008 pF, tt).

The kept five-follower sizing
----------------------------

The tables above compare the yardsticks with the first sizing of fsinv_x4
(four followers, 17.66 um). The sizing study kept a five-follower stage at
17.58 um. Its own figures in the same deck (rise_energy.sp, 0.1 ns slew,
pgate reference load, third period) are these, schematic with
``benches/plain.py`` and extracted with ``nodal_slice.simulate.bench`` on the netlist
that ``signoff extract`` writes from its layout:

.. list-table:: rise_energy.sp, five followers against the yardsticks
   :header-rows: 1

   * - netlist
     - corner
     - to 50 % (ns)
     - to 90 % (ns)
     - energy per cycle (pJ)
   * - fsinv_x4, five followers, schematic
     - tt
     - 0.201
     - 0.630
     - 10.01
   * - fsinv_x4, five followers, extracted
     - tt
     - 0.214
     - 0.644
     - 10.49
   * - cinv_yard_cap, schematic
     - tt
     - 0.236
     - 0.441
     - 5.95
   * - cinv_yard_depth, schematic
     - tt
     - 0.056
     - 0.085
     - 10.30
   * - fsinv_x4, five followers, schematic
     - ss
     - 0.286
     - 0.921
     - 8.14
   * - fsinv_x4, five followers, extracted
     - ss
     - 0.307
     - 0.954
     - 8.60
   * - cinv_yard_cap, schematic
     - ss
     - 0.338
     - 0.647
     - 4.70
   * - cinv_yard_depth, schematic
     - ss
     - 0.071
     - 0.113
     - 7.60

The kept sizing now rises to 50 % sooner than the inverter of the same input
capacitance at the reference load (0.201 ns against 0.236 ns at tt,
schematic), but it still takes 43 % longer to reach 90 % and draws 68 % more
energy a cycle. Its pin A is 86.2 fF at tt in the Liberty, against 82.6 fF of
cinv_yard_cap. The crossover loads were not run again for it.

Runs that failed
----------------

- Three depth builds (150 um, 288 um and 297 um of pmos) stopped with the
  netlist-order baseline unroutable, as given under Depth. They have no
  depth.
- Two bracketing builds, made before ``yard_depth.py`` ran wire_current
  itself, borrowed the currents of cinv_yard_cap. 100 um and 50 um as single
  devices gave 8.69 um, and 200 um and 100 um as single devices stopped with
  the baseline unroutable (4 Via2 on IOVSS against 7 needed). They are not
  counted, because their wires were not sized for their own currents.

Not covered
-----------

- The yardsticks were run at tt and ss only, with no 3.6 V, -40 C or ff run.
- No input slew other than 0.1 ns was used for the rise and the crossover.
- Other pmos to nmos ratios and piece sizes were not searched, so the depth
  yardstick is the largest of this family only.
- The yardsticks were not extracted, so no yardstick figure holds layout
  parasitics.
