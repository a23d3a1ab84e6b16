Benches
=======

The benches are SPICE decks that drive copies of fsinv_x4 and print a few
figures. Two decks hold no copy of it. The refload deck measures the
reference load alone, and cases_dc holds the router's case cells. Each deck starts with its
title line and holds its own sources, loads and ``.control`` block. The
runner adds the models, the temperature, the supply parameter ``{vdd}`` and
the netlists, so one deck serves every corner.

Running a deck
--------------

Five decks are sign-off benches: swing, rise90, monotonic, stress_index and
fast_step. ``signoff run`` runs them through ``nodal_slice.simulate.bench`` on
the extracted netlist, which also writes the stress record of every npn13G2
(see the README, sections "Running a bench" and "Stress record"). To run one
yourself at tt, extract the cell first::

    signoff extract signoff/nodal-slice.toml
    build/venv/bin/python -m nodal_slice.simulate.bench benches/swing.sp --cell fsinv_x4 --corner tt

The study decks (clamp, stress, supply, refload and those in
``benches/studies/``) run with ``benches/plain.py`` on the schematic netlist.
It takes ``--corner`` (tt, ss or ff), ``--vdd`` and ``--temp``, and
``--set NAME=VALUE`` replaces a ``.param`` value of the deck::

    build/venv/bin/python benches/plain.py benches/clamp.sp --corner ss --set tedge=0.1n

``benches/plain.py`` writes a stress record too when the cell holds an
npn13G2. cases_dc is run by ``signoff run signoff/cases.toml`` on the
extracted case cells.

Common settings
---------------

Input slews are given as 10 % to 90 % times, and a deck draws each as a
straight ramp 1.25 times as long. The fastest Liberty slew (0.02 ns) is a
0.025 ns ramp and the slowest (0.75 ns) is a 0.9375 ns ramp. The loads, slews
and toggle rate are those of the "Specification", sections "Load index",
"Input slew index" and "Toggle rate and half period".

Most decks feed each rail through 1 mOhm. With an ideal source on a rail,
some runs stopped with "timestep too small" at a breakpoint, reporting
trouble at the source branch. The resistor removes that and drops nothing
measurable. On the extracted netlist, an ideal source on A alone stopped some
runs with "timestep too small", so rise90 and stress_index feed A through
1 mOhm as well. The decks in ``benches/studies/`` do the same.

The sign-off benches and the decks in ``benches/studies/`` limit the step to
50 ps, and clamp, stress and supply to 5 ps. The bench runner sets trtol to
1, and pin_cap, rise_energy and rise_load set it themselves. In a quiet
stretch ngspice takes whole maximum steps. A stop time on that grid left a
last step of about 1e-22 s, which did not converge with the 0 V sources of
the stress record in the npn13G2 leads. swing, rise90, monotonic,
stress_index and the transient decks in ``benches/studies/`` therefore stop
just off the grid (for example at 21.0025 ns). The "Simulation cost study"
gives how far each figure of the sign-off benches moves from a run at 2 ps
steps.

Sign-off benches
----------------

swing
~~~~~

A toggles at the maximum toggle rate (100 MHz, half period 5 ns) with the
slowest Liberty input slew into the largest Liberty load (1.008 pF). The
slowest slew leaves the least time for the tail. A falls through 50 % at
1 ns and 11 ns and rises at 6 ns and 16 ns. The run ends before a ramp at
21 ns would start, so no breakpoint sits at the last sample.

Y is sampled in the second period at the end of the half period, which is
where the next input ramp starts (A 0.1 % of the swing away from its rail).
VOH is taken where the second rising ramp of A starts, and VOL one half
period later. A sample at the 50 % point of A would catch the edge coupling
through the gate overlaps (tens of mV), which is no swing shortfall. An
overshoot past the rail counts as a shortfall too.

.. list-table:: swing figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``vol_short``
     - mV
     - VOL, the distance of Y from IOVSS
   * - ``voh_short``
     - mV
     - VDD - VOH

rise90
~~~~~~

A falls at 1 ns with the fastest Liberty input slew, and Y rises into the
pgate net of sg13g2_IOPadOut30mA, the reference load. The times are taken
from the 50 % crossing of A to the first crossing of each level by Y. A
shunt gate tied to IOVSS moves ``t_rise60`` and ``t_rise70`` most, because
MPS then steals base current from the start of the edge while its early tail
partly makes up for it near 90 %.

.. list-table:: rise90 figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``t_rise50``
     - ns
     - A at 50 % to Y at 50 % of the supply
   * - ``t_rise60``
     - ns
     - A at 50 % to Y at 60 % of the supply
   * - ``t_rise70``
     - ns
     - A at 50 % to Y at 70 % of the supply
   * - ``t_rise90``
     - ns
     - A at 50 % to Y at 90 % of the supply

monotonic
~~~~~~~~~

With A ramping slowly, MP1 and MN2 fight, and the feedback inverter may
switch the shunt while Y is near mid-rail. Five copies of the cell, one for
each point of the Liberty load index, share one input with the slowest
Liberty slew at the maximum toggle rate. A first falls through 50 % at 3 ns.

Each edge of Y in the second period is counted in its own window, from the
start of the input ramp (A 0.1 % of the swing from its rail) to the start of
the next one, so a clean edge counts exactly 1. The load points are numbered
1 to 5 from 10 fF to 1.008 pF.

.. list-table:: monotonic figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``crossings_rise_N``
     - count
     - 50 % crossings of Y in the rising edge at load point N
   * - ``crossings_fall_N``
     - count
     - 50 % crossings of Y in the falling edge at load point N
   * - ``crossings_rise_min``, ``crossings_rise_max``
     - count
     - fewest and most crossings in the rising edge over the five loads
   * - ``crossings_fall_min``, ``crossings_fall_max``
     - count
     - fewest and most crossings in the falling edge over the five loads

stress_index
~~~~~~~~~~~~

Six copies of the cell run side by side in one deck, one for each pair of
input slew (the fastest and the slowest Liberty slew) and load (10 fF, the
pgate reference load and 1.008 pF). A toggles at the maximum toggle rate for
two periods, so every copy makes two rising and two falling edges. Each input
falls through 50 % at 1 ns and 11 ns and rises at 6 ns and 16 ns, and the run
ends before a ramp at 21 ns would start.

Its figures are those of the stress record, which the bench
runner writes for every npn13G2 of every copy (README, section "Stress
record"). The sign-off stress rows read ``stress_vce_unshunted``,
``stress_vce_shunted``, ``stress_vbe_reverse`` and ``stress_ic_nx`` from it.
The deck itself prints only the supply.

.. list-table:: stress_index figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``vsupply``
     - V
     - supply at the cell at 1 ns

fast_step
~~~~~~~~~

The deck holds the ten copies of clamp, each on its own IOVDD source, with
an edge of 0.1 ns. It runs a collapse (IOVDD from VDD to 0 in 0.1 ns), a dip
(a collapse, 5 ns at 0 V, then a rise) and a power-up (IOVDD from 0 to VDD,
with every node starting at 0 V). A is tied to IOVSS (Y high before the
event) or to the copy's own IOVDD (Y low), and the load is the largest
Liberty load or the pgate reference load. A step this fast stands for a
charged-device ESD event or ground bounce in the I/O ring. Every event starts
at 2 ns, and the run stops 6.8 ns after the last one (at 14 ns).

Every source feeds its rail through 0.1 Ohm, and the runner solves this
deck with Sparse (``SPARSE_BENCHES`` of the deck builder). With 1 mOhm feeds, the 17.295 um
layout stopped every run. KLU stopped with "timestep too small" or ran for
more than 20 CPU minutes, and Sparse found a NaN operating point at ss. At
0.1 Ohm both solvers agree within 0.3 mV on the peak reverse VBE (tt, ss and
ff 3.6 V 125 C), and Sparse takes 5 s to KLU's 40 s to 120 s. The
feed drops 1 mV at 10 mA. These runs are recorded in the deck at commit
da2d99c.

Against a 25 ns run at 5 ps steps (ff, 3.6 V, -40 C, extracted), the 14 ns
run at 10 ps steps moved the peak reverse VBE by 1 mV and the peak collector
current by 0.2 % (recorded in the deck at commit 5d8f3eb). The runner's trtol
of 1 lets the steps grow between events.

.. list-table:: fast_step figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``vbe_rev_MODE_A_LOAD``
     - V
     - peak of Y - X of one copy, printed as 0 below 1 uV
   * - ``vbe_rev_peak``
     - V
     - largest peak of Y - X over the copies

MODE is ``collapse``, ``dip`` or ``powerup``, A is ``alow`` or ``ahigh``, and
LOAD is ``cmax`` (1.008 pF) or ``pgate``. The dip runs with A low only, so
there are ten copies. The stress record adds the peak collector current per
Nx unit of every npn13G2, and the sign-off rows read ``stress_vbe_reverse``
and ``stress_ic_nx`` from it.

Study and case decks
--------------------

clamp
~~~~~

The deck runs ten copies of the cell, each with its own IOVDD source. A
collapse takes IOVDD from VDD to 0 in ``tedge`` (0.5 ns), a power-up takes it
from 0 to VDD, and a dip does the first, holds 5 ns, then does the second.
Every event starts at 2 ns. A is either tied to IOVSS (Y high before a
collapse) or to the copy's own IOVDD (Y low). The load is the largest
Liberty load (1.008 pF to IOVSS) or the pgate net of sg13g2_IOPadOut30mA. A
power-up copy starts with every node at 0 V, because its source is 0 V at the
operating point. Every source feeds its rail through 1 mOhm. The "Clamp diode
study" runs this deck.

.. list-table:: clamp figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``vbe_rev_MODE_A_LOAD``
     - V
     - peak of Y - X of one copy, printed as 0 below 1 uV (names as in fast_step)
   * - ``vbe_rev_peak``
     - V
     - largest peak of Y - X over the copies
   * - ``ic_q1_peak``
     - mA
     - peak collector current of Q1 over every copy

Note that ``ic_q1_peak`` is read from the schematic's device paths, so it
needs the schematic netlist.

stress
~~~~~~

Two copies of the cell run side by side into the largest Liberty load, one
driven with the fastest and one with the slowest Liberty input slew, for two
periods at the maximum toggle rate. Each figure is the worse of the two
copies.

V_on is the VBE at which one npn13G2 (Nx = 2) carries 1 uA per Nx unit at
VCE = 1 V. The deck finds it from the model at the same corner before the
transient. ``vce_on_peak`` is the peak VCE while VBE is at or above V_on.
Such an instant is never shunted, so this is a lower bound of the peak VCE
while unshunted. The conducting-chain half of the shunt test is not evaluated
here. ``vce_peak`` is the peak VCE at any instant, an upper bound of the peak
VCE while shunted. The second period runs from the start of the second
falling ramp of A (0.1 % of the swing below the rail) to the start of the
third.

.. list-table:: stress figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``ic_q1`` to ``ic_q4``
     - mA
     - peak collector current of Q1 to Q4
   * - ``vbe_rev_peak``
     - V
     - peak reverse VBE
   * - ``vce_on_peak``
     - V
     - peak VCE while VBE is at or above V_on
   * - ``vce_peak``
     - V
     - peak VCE at any instant
   * - ``t_over_bvceo``
     - ns
     - time with VCE above 1.4 V while VBE is at or above V_on, in the second period, both edges
   * - ``ib_at_vce_on_peak``
     - mA
     - base current of Q1 at the ``vce_on_peak`` instant, positive into the base
   * - ``von``
     - V
     - V_on at the run's corner (echoed, not printed)

The collector and base currents are read from the schematic's device paths
(``xfast.xq1`` and so on), so they need the schematic netlist. The deck reads
Q1 to Q4 only. The five-follower fsinv_x4 also has Q5, which only the stress
record covers.

supply
~~~~~~

Two copies of the cell, one driven with the fastest and one with the slowest
Liberty input slew, toggle at the maximum toggle rate into the largest
Liberty load. Each copy has its own IOVDD and IOVSS sources. The second
period is measured. The charge per edge is what IOVDD delivers from the start
of one input ramp to the start of the next. The load returns to the cell's
own IOVSS, so the IOVSS source carries the load current of the rising edge
too. The study "Supply rails" runs this deck.

.. list-table:: supply figures, each of the worse copy
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``q_rise``
     - pC
     - charge from IOVDD over the rising edge of Y
   * - ``q_fall``
     - pC
     - charge from IOVDD over the falling edge of Y
   * - ``q_period``
     - pC
     - charge from IOVDD over the period
   * - ``i_vdd_peak``
     - mA
     - peak IOVDD current
   * - ``i_vss_peak``
     - mA
     - peak IOVSS current
   * - ``i_vdd_average``
     - mA
     - mean IOVDD current at 100 MHz

refload
~~~~~~~

A source sweeps the pgate net from IOVSS to VDD and back with 2 ns ramps.
The equivalent capacitance is the charge that the source moves into the net
over each sweep, divided by VDD. Note that the deck instantiates no cell, so
it runs with ``benches/plain.py`` only.

.. list-table:: refload figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``cref_up``
     - fF
     - equivalent capacitance of the rising sweep
   * - ``cref_down``
     - fF
     - equivalent capacitance of the falling sweep

cases_dc
~~~~~~~~

The deck solves the operating point of the router's case cells. The inverter
cases (A to Y) are placed twice, with A at IOVSS and at IOVDD. mux_core is
placed in each select state with the chosen input low and high and the other
input at the opposite level, so that a swapped input or select shows too.
latch_core is placed transparent (G at IOVDD) with D low and high. A device
that the router swapped or joined wrongly shows as an output short of its
rail.

The held state of latch_core is not checked here, because an operating point
of a latch held opaque has two solutions and needs a transient to set it.

.. list-table:: cases_dc figures, the worst over the cells
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``voh_short``
     - mV
     - VDD - VOH in the states whose output is high
   * - ``vol``
     - mV
     - VOL in the states whose output is low

Decks in benches/studies
------------------------

pin_cap
~~~~~~~

The deck runs the characteriser's definition of the input capacitance of
pin A. Four copies of the cell, at the corners of the Liberty index (the
fastest and slowest slew, 10 fF and 1.008 pF), each get their own drive. A
falls at 0.2 ns and rises 8 ns later. The charge into A over each 8 ns
window, divided by the signed swing, is the capacitance of that edge. The
study "CMOS yardsticks for fsinv_x4" runs this deck (section "Input
capacitance").

.. list-table:: pin_cap figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``cap_fall``
     - fF
     - capacitance of the falling edge, the largest over the copies
   * - ``cap_rise``
     - fF
     - capacitance of the rising edge, the largest over the copies
   * - ``cap_pin``
     - fF
     - the larger of the two

rise_energy
~~~~~~~~~~~

A toggles at the maximum toggle rate for three periods with a 0.1 ns slew,
and Y drives the pgate reference load. The rise times are those of the third
falling edge of A (at 21 ns, Y rising), from A at 50 %. The energy is that
drawn from the cell's IOVDD over the third period, from that edge to the
next. The load's own IOVDD pin has its own source, so its current is not
counted, and the charge into the load comes through the cell. The studies
"Sizing of the fsinv_x4 driver stage" and "CMOS yardsticks for fsinv_x4" run
this deck.

.. list-table:: rise_energy figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``t_rise50``
     - ns
     - A at 50 % to Y at 50 % of the supply
   * - ``t_rise90``
     - ns
     - A at 50 % to Y at 90 % of the supply
   * - ``e_cycle``
     - pJ
     - energy from IOVDD over the third period

rise_load
~~~~~~~~~

Seventeen copies of the cell, each with its own drive, run side by side into
0.1 pF to 1.5 pF in steps of 0.1 pF, into the largest Liberty load
(1.008 pF), and into ``cx`` (0.8 pF in the deck). ``cx`` is set to check a
crossover found between two points of the sweep. A toggles at the maximum
toggle rate with a 0.1 ns slew, as in rise_energy. The rise of the second
falling edge of A (at 11 ns) is timed from A at 50 % to Y at 50 % and at
90 %. The study "CMOS yardsticks for fsinv_x4" runs this deck (section
"Into the largest load").

.. list-table:: rise_load figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``rise50_cN``
     - ns
     - A at 50 % to Y at 50 %, load N tenths of a pF (N = 1 to 15)
   * - ``rise50_cmax``
     - ns
     - the same into 1.008 pF
   * - ``rise50_cx``
     - ns
     - the same into ``cx``
   * - ``rise50_cx1``
     - ns
     - the first rise into ``cx``, from A at 50 % at 1 ns
   * - ``rise90_cN``
     - ns
     - A at 50 % to Y at 90 %, for N = 1, 5, 10 and 15
   * - ``rise90_cmax``
     - ns
     - the same into 1.008 pF
   * - ``fall50_cmax``
     - ns
     - A at 50 % to Y at 50 % into 1.008 pF, from the edge at 6 ns

The first rise starts from the operating point, so ``rise50_cx1`` holds at
loads too large for the output to settle within the half period.

ron
~~~

The deck draws MP1 and MPS in series from IOVDD to Y with both gates at
0 V, as they are once Z has fallen. Y is held 0.1 V below the rail, inside
the last 0.7 V of the tail. The tail closes from 0.7 V to 33 mV short in
(r_mp1 + r_mps) x C x ln(0.7 V / 33 mV), with C the largest Liberty load
(1.008 pF).

Note that the deck holds the sizes of the four-follower netlist (MP1 at
w=18u ng=4 and MPS at w=32u ng=8). The five-follower fsinv_x4 has both at
w=24u ng=6, and the deck has not been changed to those sizes.

.. list-table:: ron figures
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``r_mp1``
     - Ohm
     - on-resistance of MP1
   * - ``r_mps``
     - Ohm
     - on-resistance of MPS
   * - ``tail_ns``
     - ns
     - time for the tail to close from 0.7 V to 33 mV short into 1.008 pF
