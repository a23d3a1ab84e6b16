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

Ways to make room that were not tried:

- a stop time that follows the load, since the 8 ns window that each edge
  gets is set by the tail at 1.008 pF and ss, while 10 fF at tt settles
  within 1 mV in 1.6 ns,
- one ngspice process for the five loads of a slew, which would share the
  model parsing (about 0.3 s a run).

No condition or index corner is to be dropped to make room.
