Slow input and monotonic output
===============================

With A ramping slowly, MP1 and MN2 are both on for part of the edge. The
second review (case 5) asked whether Y can fall to the threshold of the
feedback inverter, flip Z and MPS, and be pulled back up by the npn13G2, so
that Y stalls near mid-rail or crosses 50 % more than once.

Bench
-----

``benches/monotonic.sp`` runs five copies of fsinv_x4, one per Liberty load
index point (10 fF to 1.008 pF), from one input with the largest Liberty slew
(0.75 ns, a 0.9375 ns straight ramp) at 100 MHz. It counts the 50 % crossings
of each Y in the second period, one window per edge from the start of one input
ramp to the start of the next. It prints the count per load and edge, and the
least and greatest count over the loads for each edge. A spec row can require
``crossings_rise_min``, ``crossings_rise_max``, ``crossings_fall_min`` and
``crossings_fall_max`` to equal 1.

The counter is tested on stand-in cells in ``tests/test_bench_decks.py`` (one clean edge,
a dip through 50 % that only small loads pass, and ringing through 50 % that
only large loads show).

Results
-------

Each run was made with ``benches/plain.py`` on the schematic netlist.

.. list-table:: 50 % crossings of Y per edge, all five loads
   :header-rows: 1

   * - run
     - condition
     - rising Y
     - falling Y
   * - monotonic.sp
     - tt
     - 1
     - 1
   * - monotonic.sp
     - ss
     - 1
     - 1
   * - monotonic.sp
     - tt, ss and ff at 3.6 V, -40 C and 125 C
     - 1
     - 1
   * - monotonic.sp with ``--set ramp=3.125n`` (2.5 ns slew)
     - tt
     - 1
     - 1
   * - monotonic.sp with ``--set ramp=3.125n`` (2.5 ns slew)
     - ss
     - 1
     - 1

Y crosses 50 % exactly once on every edge, at every load, corner and slew
tried, including a slew three times the largest of the index. A waveform dump
of the same deck at tt and ss (not kept) showed no reversal of Y larger than
10 mV apart from the kick that the input edge couples through the gate
overlaps just before Y moves, at most 18 mV beyond the rail.

The stage needs no fix for this case, so W stays equal to A and the cell has
no input buffer. Y crosses 50 % exactly once for the slews run, up to
2.5 ns. Much slower input edges fail: Y crosses 50 % three times and stays
near mid-rail for part of the edge, because the followers regenerate before
the feedback inverter acts. Keep A within its max_transition.
