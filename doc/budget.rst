Run budget
==========

CI must end within 60 minutes on a 2-core machine. The budget is kept by
counting runs and multiplying by the measured CPU time of one run.
``make check`` ends with ``build/venv/bin/python tools/budget.py``, which reads the
costs that the run just made and prints this projection again.

How the costs are measured
--------------------------

- The characteriser writes its run count and the CPU time of its ngspice
  runs (user plus system time of the children) to
  ``build/characterise/CORNER/cost.json``.
- The bench runner prints the CPU time of its ngspice runs (the stress
  reference run included) at the end of each run, and ``signoff run`` keeps
  that output in each run's ``command.log``.
- ``signoff run`` gives the wall time of each check in its ``report.json``.
- The Makefile writes the wall time of each stage to ``build/stages.tsv``.

Every ngspice run uses one thread. The CPU time of a run rises when the
machine is loaded, so the figures below are those of one run, not a bound.

Measured costs
--------------

The figures come from ``.ci/run`` on a clean clone of commit 5d8f3eb, held to
2 cores of this machine with ``taskset`` and an empty HOME, on the settings
of the simulation cost study (``doc/studies/timestep.rst``): MOS fingers as
one device, steps of 50 ps at most with trtol 1, and the coarser stress
reference sweep. It passed in 905 s of ``make check``.

.. list-table:: CPU time of the runs of fsinv_x4
   :header-rows: 1

   * - item
     - runs
     - CPU a run
     - CPU in all
     - before the cost study
   * - characterisation, tt, ss and ff
     - 78
     - 0.78 s
     - 61 s
     - 322 s
   * - bench swing (tt, ss, ff)
     - 3
     - 2.1 s
     - 6 s
     - 46 s
   * - bench rise90 (tt, ss)
     - 2
     - 2.2 s
     - 4 s
     - 21 s
   * - bench monotonic (tt, ss, ff)
     - 3
     - 6.0 s
     - 18 s
     - 207 s
   * - bench stress_index (tt, ss, and 3.6 V at -40 C and 125 C on tt, ss and ff)
     - 8
     - 11.4 s
     - 91 s
     - about 720 s
   * - bench fast_step (the same conditions)
     - 8
     - 15.1 s
     - 121 s
     - 588 s

The characterisation figure before the study is a run of ``python -m
nodal_slice.characterise --jobs 8`` on 8 cores at the start of the study. The
bench figures before it come from the bench tables of earlier versions of
this page (swing 14 s to 16.5 s, rise90 10.4 s, monotonic 57 s to 75 s,
stress_index 89 s to 96 s, fast_step 66 s to 84 s a run). Each bench run
includes the stress reference run of its condition, now about 1.2 s.

.. list-table:: Wall time of the stages and checks of the same run, 2 cores
   :header-rows: 1

   * - stage or check
     - wall time
   * - layout (fsinv_x4)
     - 90 s
   * - unit tests (453)
     - 80 s
   * - extraction
     - 3 s
   * - characterisation
     - 35 s
   * - case layouts (eight cells)
     - 210 s
   * - signoff check drc
     - 36 s
   * - signoff check logic
     - 23 s
   * - signoff check arcs
     - 70 s
   * - signoff check spec (the benches above)
     - 177 s
   * - signoff check faults (four)
     - 278 s
   * - ``signoff run`` in all
     - 456 s
   * - cases signoff run
     - 31 s

Run counts of the plan
----------------------

One ngspice run gives both edges of a delay arc at one point of the 5 x 5
index. A constraint is searched at the 2 x 2 points of its table for each
data edge, in at most 6 steps. A pulse width is searched in at most 6 steps.
Every corner adds one stress reference run for each cell.

.. list-table:: Runs of one corner for each planned cell
   :header-rows: 1

   * - cell
     - delay arcs
     - constraints
     - pulse widths
     - runs
   * - fsinv_x4, cinv_x4
     - 1
     - 0
     - 0
     - 26
   * - fsnand2_x4, fsnand2nf_x4
     - 2
     - 0
     - 0
     - 51
   * - clkmux2_fs, clkmux2_cm
     - 4
     - 0
     - 0
     - 101
   * - dlhq_fs, dlhq_cm
     - 2
     - 2
     - 1
     - 153
   * - lgcp_fs, lgcp_cm
     - 1
     - 2
     - 1
     - 128
   * - dllrq_fs
     - 3
     - 4
     - 2
     - 280
   * - slgcp_fs
     - 1
     - 4
     - 1
     - 224
   * - clkmux2l_fs
     - 2
     - 4
     - 2
     - 255

The arcs and constraints are counted from each cell's function in the
architecture: setup and hold of a latch's D, a clock gate's GATE (and SCE),
and a latched select. Recovery and removal of RESET_B count as constraints.
The four select arcs of a clock mux are A0, A1 and S in both senses. These
counts are estimates until each cell is written.

Projection
----------

``tools/budget.py`` projects every stage of CI for the thirteen cells at
tt, ss and ff on 2 cores. Characterisation takes the plan's runs at the
measured CPU time a run, and the bench runs take the measured CPU time of
fsinv_x4's benches for every cell (stress_index and fast_step only for the
nine cells with the npn13G2 stage), both spread over the 2 cores. A stage or
check that runs once per cell (layout, extraction, drc, lvs, pex, logic,
liberty) grows with the cell count. The arcs check grows with the timing
arcs, constraints and pulse widths of the plan (55 against the 1 of
fsinv_x4), and the faults check with the planned faults (six against four).
The unit tests, the router cases and their sign-off run are counted once.

.. list-table:: Projected CI time of the plan on 2 cores (.ci/run of commit 5d8f3eb)
   :header-rows: 1

   * - stage
     - minutes
   * - signoff arcs
     - 64.3
   * - characterisation (5,031 runs)
     - 32.6
   * - bench runs inside ``signoff run``
     - 19.0
   * - layout
     - 9.8
   * - signoff drc
     - 7.8
   * - signoff faults
     - 7.0
   * - signoff logic
     - 5.0
   * - case layouts
     - 3.5
   * - unit tests
     - 1.3
   * - the rest
     - 2.1
   * - all of CI
     - 152

``.ci/run`` of commit ed45247, with the five-follower fsinv_x4 of the sizing
study, projected 130 min in the same way (arcs 53.4 min, characterisation
25.5 min, bench runs 17.6 min, layout 10.1 min). The projection moves by tens
of minutes from run to run, mostly in the arcs check.

The plan does not fit. Before the cost study, characterisation and the bench
runs alone projected to 269 min to 332 min on 2 cores. They now project to
52 min, but the stages and checks that the study did not touch take about
101 min on their own. The largest of them, the sign-off's own arcs check, is
not the project's to change. On 8 cores the same projection gives 102 min
(``make check`` on the same tree), because the sign-off checks run their
simulations in parallel. The projection stays unmet in ``signoff/pending``
(``plan:study:budget``).

Layout and faults with the 1,000-move placer
--------------------------------------------

The placer of the search study (``doc/studies/search.rst``) estimates each
move and routes only the moves it could keep, and ``make`` lays out one cell
a core. ``.ci/run`` on a clean clone of commit 4f4f08d, held to 2 cores with
``taskset`` and an empty HOME, gave the figures below. This machine is faster
than the one of the tables above: the characterisation of commit 52ce9ae
takes 0.20 s of CPU a run here (``--corners tt --jobs 1``) against the
0.78 s above. The earlier figures on this machine come from commit 52ce9ae.

.. list-table:: Layout and faults, 2 cores
   :header-rows: 1

   * - stage or check
     - commit 52ce9ae (200 moves)
     - commit 4f4f08d (1,000 moves)
   * - layout of fsinv_x4, one core
     - 44.0 s CPU
     - 12.1 s CPU (13 s wall for the stage)
   * - case layouts
     - eight cases, 139 s CPU in all, each on one core
     - ten cases, 27 s wall
   * - signoff check faults (five)
     - 194 s, with rule_edit stopped at its first check (``--only faults``, cores 2 and 3)
     - 65 s

The same run projected the plan at 39 min on 2 cores (arcs 15.1 min,
characterisation 8.4 min, bench runs 5.7 min, logic 2.1 min, drc 2.0 min,
layout 1.4 min, unit tests 1.4 min, faults 1.3 min). Most of the fall from
152 min is the faster machine, because the arcs check, the characterisation
and the benches were not changed by the placer. The layout of the thirteen
cells now projects to 1.4 min against the 2 minutes of the architecture.
``plan:study:budget`` stays open until a run on a machine of the earlier
speed projects the plan under 60 min.

Batched runs and load-following windows
---------------------------------------

The characteriser now runs the five loads of one slew in one ngspice process,
so the kit's models and the OSDI devices are set up once a batch, and each
edge gets a window that grows with its load (3.5 ns plus 4.5 ns a pF) in place
of a fixed 8 ns. A batch whose output has not settled within 1 mV of its rail
runs again with every window doubled. ``benches/studies/batch_saving.py``
characterises fsinv_x4 at tt, ss and ff under each setting, on 2 cores
(``taskset -c 2,3``, ``--jobs 2``). The table gives five runs of the study,
on commits 0b8b8ad (the first) and fe0378e (the other four). The CPU time of
one run moves by up to 40 % with the load of the machine, so compare the
settings within a run.

.. list-table:: CPU time of the characterisation of fsinv_x4 (75 table points, s)
   :header-rows: 1

   * - run
     - one point a process, 8 ns windows
     - batches, 8 ns windows
     - one point a process, load windows
     - batches, load windows (kept)
   * - 1
     - 18.9
     - 12.3
     - 17.2
     - 9.7
   * - 2
     - 24.5
     - 18.8
     - 20.8
     - 11.5
   * - 3
     - 21.6
     - 13.1
     - 20.9
     - 12.9
   * - 4
     - 28.9
     - 19.5
     - 30.1
     - 19.1
   * - 5
     - 36.5
     - 20.7
     - 28.1
     - 16.4
   * - median share of the first column
     - 100 %
     - 65 %
     - 91 %
     - 51 %

Batching moves no figure of the Liberty: the tables of the batched runs are
those of the single runs to the last printed digit. The load windows move
the second edge of each run onto another time-step grid, and its figures by
up to 1.6 ps of delay, 3.5 ps of slew and 0.44 % of energy. Against a run at
a 2 ps step limit (8 ns windows, the same study's ``fine_fixed`` setting,
commit 0b8b8ad), the former setting lies up to 4.1 ps of delay, 7.5 ps of
slew and 0.94 % of energy away over the whole table, and the kept setting up
to 4.1 ps, 7.5 ps and 0.88 %. The time-step study found at most 2.0 ps,
3.4 ps and 0.9 % at the four index corners and the Verilog entry only, so
the table's inner points lie further from a fine run than that study states,
with either setting.

The other runners were measured but not batched:

- Each bench is one ngspice run a corner that ``signoff`` starts on its own,
  plus its stress reference run, and its stop time belongs to what it
  measures. The reference run takes 0.35 s to 0.47 s of CPU at tt, ss and ff,
  about 9 % of the 110 s of the bench runs in ``.ci/run`` of commit 2e6e58a.
  Sharing one reference between the benches of a condition would save most
  of that. It is not done, because ``signoff`` runs the benches in parallel.
- A wire-current run of fsinv_x4 takes 6.8 s of CPU (108 runs, 733 s, on the
  deck builder), against about 0.13 s of process and model set-up that a
  batch would share, so batching would save about 2 %. Its stop time is set
  by the three periods that the settling check compares. The currents are
  not part of CI.

``.ci/run`` of commit 2e6e58a on a clean clone, held to 2 cores, passed in
374 s of ``make check``. It measured 0.15 s of CPU a table point (75 points,
11.2 s) and projected the plan at 48 min on 2 cores (arcs 21.7 min, bench
runs 8.6 min, characterisation 6.3 min, drc 3.1 min, unit tests 3.0 min,
logic 1.7 min, layout 1.6 min, faults 1.1 min). The unit tests now include
the README's steps for a new cell, about 80 s on 2 cores. ``.ci/run`` of
commit def035d projected 48 min again, and of commit 1698648, which changed
only a shared check and the pending list, 63 min (arcs 32.1 min from 35 s of
arcs wall time against 24 s, bench runs 11.9 min, characterisation 5.5 min at
0.13 s a point). The projection of one tree moves by 15 min from run to run,
mostly in the arcs check and the benches, which ``signoff`` runs itself.
``plan:study:budget`` stays open: the projection holds on this machine only,
and the arcs cost of one constraint is not measured yet.

No condition or index corner is to be dropped to make room.
