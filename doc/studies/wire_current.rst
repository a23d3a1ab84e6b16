Wire current
============

The router sizes every wire and cut that it draws inside a slice from the
mean current in it. This study gives the limits, the currents of fsinv_x4,
two checks of those currents, and what the sizing did to the slice.

Limits
------

The SG13G2 Process Specification, section 2.15 Maximum Current Densities,
gives mean-current limits for 11 years at 105 C. A narrow line carries a fixed
current and a wider one a current per um of width. ``cells/supply.toml`` holds
them under ``[current_limits]``, and a unit test checks the densities and the
per-cut figures against the DCCURRENTDENSITY of the kit's technology LEF.

.. list-table:: SG13G2 Process Specification, section 2.15
   :header-rows: 1

   * - layer
     - narrow line
     - wider line
   * - Metal1
     - 0.36 mA up to 0.36 um
     - 1 mA/um
   * - Metal2
     - 0.6 mA up to 0.3 um
     - 2 mA/um
   * - Cont
     - 0.3 mA per contact
     -
   * - Via1, Via2
     - 0.4 mA per cut
     -

The section gives no peak, pulsed or RMS limit. The peak current therefore
sizes only the Via2 between the slice and each rail, through the 36 mV drop
budget of ``cells/supply.toml`` (the supply rails study).

Currents of fsinv_x4
--------------------

``python -m nodal_slice.simulate.wire_current fsinv_x4 --jobs 4`` at commit 6f1e53b ran
the schematic netlist 108 times (tt, ss and ff at 3.0, 3.3 and 3.6 V and -40,
25 and 125 C, 10 fF and 1.008 pF, 0.02 and 0.75 ns) with 27 stress reference
runs, in 1186 s of ngspice CPU time. The figures are in
``cells/fsinv_x4.currents.toml``. The largest are below, all at ff.

.. list-table:: fsinv_x4, schematic, worst over the 108 runs
   :header-rows: 1

   * - terminal
     - mean (mA)
     - run of the mean
     - peak (mA)
   * - port.Y
     - 0.7428
     - 3.6 V 125 C, 1.008 pF, 0.02 ns
     - 17.05
   * - port.IOVSS
     - 0.5842
     - 3.6 V -40 C, 1.008 pF, 0.75 ns
     - 10.78
   * - port.IOVDD
     - 0.5817
     - 3.6 V -40 C, 1.008 pF, 0.75 ns
     - 20.13
   * - XMN2.S
     - 0.5659
     - 3.6 V -40 C, 1.008 pF, 0.75 ns
     - 10.59
   * - XMN2.D
     - 0.5583
     - 3.6 V -40 C, 1.008 pF, 0.75 ns
     - 9.192
   * - XMP1.S
     - 0.3068
     - 3.6 V -40 C, 1.008 pF, 0.75 ns
     - 8.529
   * - XMPS.D
     - 0.2163
     - 3.6 V -40 C, 1.008 pF, 0.75 ns
     - 5.640
   * - XMCXP.G
     - 0.1424
     - 3.6 V 125 C, 10 fF, 0.02 ns
     - 5.346
   * - XQ1.C (each npn13G2)
     - 0.0737
     - 3.6 V 125 C, 1.008 pF, 0.02 ns
     - 5.027

XMN2 carries more than the load's 2 C VDD f, because at the slowest input
slew it conducts while the npn13G2 still pulls up.

Checks
------

.. list-table:: the currents against a hand calculation and a second simulation
   :header-rows: 1

   * - figure
     - here
     - against
     - gap
   * - port.Y mean, ff 3.6 V -40 C, 1.008 pF, 0.02 ns (unit test)
     - 0.7422 mA
     - 2 x 1.008 pF x 3.6 V x 100 MHz = 0.7258 mA (hand)
     - +2.3 %, from Y passing both rails a little
   * - port.IOVDD mean, ff 3.6 V -40 C, 1.008 pF
     - 0.5817 mA
     - 0.575 mA, supply.sp (supply rails study)
     - +1.2 %
   * - port.IOVDD peak, ff 3.6 V 125 C, 1.008 pF
     - 20.13 mA
     - 20.2 mA, supply.sp (supply rails study)
     - -0.3 %

A width is checked against a hand calculation in the unit tests: 0.7258 mA on
Metal1 is above the narrow line's 0.36 mA, so it needs 0.7258 um at 1 mA/um,
0.73 um on the 0.01 um step of a centred line.

How each piece is sized
-----------------------

A signal trunk takes half the sum of its net's terminal currents and its port
current. Any wire of a net splits the terminals into two groups, and carries
at most the smaller group's total, which is at most half the sum. The bound
holds sample by sample, so it holds for the mean. It is an upper bound: the
Y trunk of fsinv_x4 is sized for 0.958 mA, where the port alone draws
0.743 mA. The other pieces are in the README (Wire sizing).

Result on fsinv_x4
------------------

Built with ``python -m nodal_slice.build`` (seed 1, 200 moves) before and
after the sizing, at the same netlist: before at commit e68880b, after at
commit 29b254d, whose views and Liberty the figures come from.

.. list-table:: fsinv_x4 before and after the sizing
   :header-rows: 1

   * - figure
     - before (commit e68880b)
     - after
   * - depth
     - 14.94 um
     - 15.975 um
   * - netlist-order baseline
     - 18.825 um (79.4 %)
     - 20.96 um (76.2 %)
   * - Y trunk, Metal1
     - 0.21 um
     - 0.96 um (0.958 mA)
   * - X trunk, Metal1
     - 0.21 um
     - 0.46 um (0.456 mA)
   * - IOVDD trunk of the second band, Metal1
     - 0.21 um
     - 0.51 um (0.504 mA)
   * - A and Z trunks, Metal1
     - 0.21 um
     - 0.21 um (0.064 and 0.062 mA)
   * - XMN2 source and drain straps
     - 0.21 um
     - 0.57 um (0.566 mA)
   * - pin Y, Metal2
     - 0.2 um, one Via1
     - 0.61 um, two Via1
   * - Via2 to IOVDD, placed and needed
     - 12 needed for every slice
     - 45 placed, 12 needed (20.13 mA peak)
   * - Via2 to IOVSS, placed and needed
     - 12 needed for every slice
     - 286 placed, 6 needed (10.78 mA peak)
   * - rise delay, tt Liberty, 0.504 pF, 0.12 ns
     - 332.1 ps
     - 344.3 ps
   * - capacitance of pin A, tt Liberty
     - 83.5 fF
     - 98.4 fF
   * - rise to 90 %, reference load, tt (rise90.sp after extraction)
     - 0.825 ns
     - 0.835 ns

The sizing costs 1.035 um of depth (7 %), 12 ps of rise delay and 15 fF of
input capacitance. The placer weighs depth alone, so a layout with wider
wires can also be slower: an intermediate build of the same sizing (16.25 um
deep, with another placement) had a rise delay of 315.1 ps. Where the extra input
capacitance sits was not traced; the A trunk runs beside the wider Y trunk,
whose coupling the pin capacitance counts twice, and is the first suspect.

After the clamps
----------------

The clamp study then added four npn13G2 base-collector clamps and moved base
capacitance from MCXP to MCXN. ``python -m nodal_slice.simulate.wire_current
fsinv_x4 --jobs 7`` at commit e12162e ran the same 108 runs again (1336 s of
ngspice CPU time). In these toggling runs the clamps carry 1.4 uA mean and 0.13 mA peak on their
collectors; port.Y is 0.7430 mA, IOVDD 0.5841 mA mean and 22.88 mA peak, and
IOVSS 0.5864 mA and 10.94 mA.

.. list-table:: fsinv_x4 with its clamps (python -m nodal_slice.build)
   :header-rows: 1

   * - figure
     - value
   * - depth
     - 17.66 um
   * - netlist-order baseline
     - 21.1 um (83.7 %)
   * - Y trunk, Metal1
     - 0.97 um (0.962 mA)
   * - X trunk, Metal1
     - 0.47 um (0.465 mA)
   * - Via2 to IOVDD, placed and needed
     - 47 placed, 13 needed (22.88 mA peak)
   * - Via2 to IOVSS, placed and needed
     - 204 placed, 7 needed (10.94 mA peak)

The IOVDD peak passes the 20.2 mA that sized the Metal3 rails; that miss
stands in ``signoff/pending`` as ``plan:figure:rail_peak``.

Sequential cells
----------------

A latch or clock gate does not switch its output by one input toggled over
side states, because its hold and capture need the clock and data in order.
You write a vector sequence in the cell's entry of ``cells.toml`` instead, in
the form of signoff's ``vectors`` key: each vector sets the inputs it names,
every input starts at 0, a leading ``?`` marks a vector that signoff does not
judge, and ``step_ns`` (default 6 ns) is the time of each vector. Any entry
with ``vectors`` runs its sequence over the same range as the combinational
cells, and a sequential cell without one stops the command.

Each input edge starts with its vector and takes the whole ramp of the input
slew. The sequence runs three times over. The first pass sets the stored
state, which the operating point leaves undefined, and the third pass is
measured against the second. The output edges are counted as crossings of
half the supply.

The mean of a terminal is its charge in the measured pass (|i| integrated)
divided by the output edges in the pass, at two edges in every 10 ns period.
A sequence is as long as its states need, so the mean over its own length
would depend on how it was written: two Q edges of 1.008 pF at 3.6 V in
eight 6 ns vectors average 0.15 mA over the 48 ns, where Q toggling at
100 MHz draws 0.73 mA. A terminal on an output net takes that output's
edges. Every other terminal, rails included, takes the least count of any
output, so that it is scaled as if the quietest output toggled at the rate.
A terminal that the sequence switches more often than the output, such as a
clock inverter, is therefore sized for the sequence's own mix of clock and
data edges per output edge, which errs toward wider wires. The run fails if
an output has no edge in the measured pass, or a different count in the pass
before, or if a terminal's mean from the two passes differs by more than 1 %
(or 1 nA). The peak is the largest |i| in the measured pass.

The sequence of latch_core
~~~~~~~~~~~~~~~~~~~~~~~~~~

latch_core (``tests/cases/router``) is transparent while G is high. Its
14 vectors of 6 ns start and end with D, G and Q low, so the second and third
passes see the same input levels.

.. list-table:: latch_core sequence, one pass (levels after each vector)
   :header-rows: 1

   * - vector
     - D
     - G
     - Q
     - state exercised
   * - ``? G=1``
     - 0
     - 1
     - 0
     - transparent, sets Q in the first pass
   * - ``D=1``
     - 1
     - 1
     - 1
     - transparent pass of 1 (D to Q rise)
   * - ``G=0``
     - 1
     - 0
     - 1
     - capture of 1
   * - ``D=0``, ``D=1``, ``D=0``
     - 0
     - 0
     - 1
     - hold of 1 with D toggling
   * - ``G=1``
     - 0
     - 1
     - 0
     - opening onto a differing D (G to Q fall)
   * - ``G=0``
     - 0
     - 0
     - 0
     - capture of 0
   * - ``D=1``, ``D=0``, ``D=1``
     - 1
     - 0
     - 0
     - hold of 0 with D toggling
   * - ``G=1``
     - 1
     - 1
     - 1
     - opening onto a differing D (G to Q rise)
   * - ``D=0``
     - 0
     - 1
     - 0
     - transparent pass of 0 (D to Q fall)
   * - ``G=0``
     - 0
     - 0
     - 0
     - capture of 0, back to the start

``python -m nodal_slice.simulate.wire_current --netlists tests/cases/router
latch_core --jobs 4`` at commit 50af3b5 ran 108 sequence runs in 3958 s of
ngspice CPU time (about 32 minutes with four runs at once). Every run had four
Q edges in each of its last two passes, and no terminal's mean differed
between them by more than 0.002 %. The figures are in
``tests/cases/router/latch_core.currents.toml``, and all the largest are at
ff, 3.6 V.

.. list-table:: latch_core, schematic, worst over the 108 sequence runs
   :header-rows: 1

   * - terminal
     - mean (mA)
     - mean before (G held high, commit dd93a9e)
     - run of the mean
   * - port.Q
     - 0.7287
     - 0.7270
     - -40 C, 1.008 pF, 0.02 ns
   * - port.IOVDD
     - 0.4281
     - 0.3999
     - -40 C, 1.008 pF, 0.75 ns
   * - XMPO.S
     - 0.3724
     - 0.3716
     - -40 C, 1.008 pF, 0.02 ns
   * - XMNC1.S (G inverter)
     - 0.02422
     - 0.004941
     - -40 C, 10 fF, 0.75 ns
   * - XMPC1.S (G inverter)
     - 0.02148
     - 0.0000017
     - -40 C, 10 fF, 0.75 ns
   * - port.D
     - 0.01039
     - 0.005186
     - 125 C, 10 fF, 0.02 ns
   * - port.G
     - 0.008155
     - 0.000159
     - 125 C, 10 fF, 0.02 ns

The earlier file held G high in every run, so the G inverters carried little
more than leakage. port.D doubled because the sequence has eight D edges for
four Q edges, two of each pair in a hold; that is the rule erring wide. The
router still places and routes latch_core with these currents
(``python -m nodal_slice.build --netlists tests/cases/router --config
signoff/cases.toml --out build/cases --layout-only --jobs 4 latch_core`` on
commit 0720023): 10.235 um deep against a netlist-order baseline of
13.63 um (75.1 %), as in the search study with the earlier currents. Every trunk but Q stays at
the least width of 0.21 um, and the Q trunk is 0.74 um for 0.7369 mA.

Checks of latch_core
~~~~~~~~~~~~~~~~~~~~

``python benches/studies/latch_output.py`` at commit 0720023 runs the worst
port.Q run again (ff, 3.6 V, -40 C, 0.02 ns into 1.008 pF) and keeps its
waveforms. Note that port.Q carries only the load's charge. The current that
flows through both output devices at once while M crosses (crossover) runs
from IOVDD to IOVSS inside the output stage, so it shows in XMPO.S and
XMNO.S. The script takes it as the charge through the idle device in each
edge's vector: XMNO.S while Q rises, 14.4 fC an edge, and XMPO.S while Q
falls, 20.4 fC an edge. That charge includes what the gate couples to the
source.

.. list-table:: latch_core output stage against a hand calculation, ff 3.6 V -40 C, 1.008 pF, 0.02 ns
   :header-rows: 1

   * - figure
     - here
     - by hand
     - gap
   * - port.Q mean
     - 0.7287 mA
     - 2 x 1.008 pF x 3.6 V x 100 MHz = 0.7258 mA
     - +0.4 %, from Q passing both rails a little
   * - port.Q mean
     - 0.7287 mA
     - 1.008 pF x Q's travel per edge x 2 x 100 MHz = 0.7286 mA
     - +0.01 %
   * - XMPO.S mean
     - 0.3724 mA
     - 1.008 pF x 3.6 V x 100 MHz + (14.4 + 20.4) fC x 100 MHz = 0.3664 mA
     - +1.6 %
   * - XMNO.S mean
     - 0.3726 mA
     - 0.3664 mA, as for XMPO.S
     - +1.7 %

Each output device supplies the load on one edge of two and the crossover on
both, so its mean at the rate is C V f plus the two edges' crossover charge
times f. The remaining 1.6 % was not traced. Q's overshoot accounts for
0.4 % of it, and the gate coupling during the load's own edges, which the
idle-device charge does not include, is the likely rest.

What is not sized
-----------------

- Peak current, which has no limit in the process specification, except
  through the rail Via2 drop.
- GatPoly and Activ, which have no current limit in section 2.15.
- The contacts and metal inside the npn13G2, which is drawn at one size; its
  terminal metal is checked at its narrow side, and passes.
- The currents come from the schematic netlist. The wires of the layout add
  capacitance that the sizing does not see; in fsinv_x4 the load of the
  output dominates.
