Run budget
==========

CI must end within 60 minutes on a 2-core machine. The budget is kept by
counting runs and multiplying by the measured CPU time of one run.
``make check`` ends with ``python -m nodal_slice.budget``, which reads the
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

Every ngspice run uses one thread. The CPU time of a run rises when the
machine is loaded, so the figures below are those of one run on this
8-core machine, not a bound.

Measured costs
--------------

The characterisation figures come from ``python -m nodal_slice.characterise
--jobs 2`` on commit f113df8 with the machine otherwise idle. The bench and
check figures come from ``signoff run signoff/nodal-slice.toml -j 4`` on
commit 53d85fc, the run that the unshunted rise study names.

.. list-table:: CPU time of one run, fsinv_x4
   :header-rows: 1

   * - item
     - runs
     - CPU a run
     - CPU in all
   * - characterisation, tt and ss
     - 52
     - 4.0 s
     - 210 s
   * - bench swing
     - 2
     - 16.5 s
     - 33 s
   * - bench rise90
     - 2
     - 10.4 s
     - 21 s
   * - bench monotonic
     - 2
     - 75.0 s
     - 150 s
   * - bench stress_index
     - 6
     - 88.9 s
     - 533 s

Each bench run includes the stress reference run of its condition (about
3.4 s). The characterisation count includes one reference run per corner.

.. list-table:: Wall time of the signoff checks, fsinv_x4, -j 4
   :header-rows: 1

   * - check
     - wall time
   * - drc
     - 14 s
   * - logic
     - 20 s
   * - arcs
     - 98 s
   * - spec (the benches above)
     - 226 s
   * - faults (three)
     - 75 s
   * - whole ``signoff run``
     - 303 s, with 990 s of user CPU

With fsinv_x4 alone, ``.ci/run`` on a clean clone of commit 35aa87d, held to
2 cores of this machine with ``taskset`` and an empty HOME, took these stage
times:

.. list-table:: CI stage times, fsinv_x4 only, 2 cores
   :header-rows: 1

   * - stage
     - wall time
   * - Python environment
     - 24 s
   * - layout
     - 33 s
   * - unit tests (340)
     - 49 s
   * - extraction
     - 2 s
   * - characterisation
     - 120 s
   * - ``signoff run`` (arcs 177 s, spec 331 s, faults 85 s)
     - 417 s
   * - ``.ci/run`` in all
     - 644 s

Conditions added since
----------------------

The fast corner, the 0.1 ns supply step and the router cases added these
runs to CI. The fast_step figures come from ``signoff run
signoff/nodal-slice.toml --only spec -j 4`` on commit 2e9a0a3's tree. The ff figures
come from ``signoff run signoff/nodal-slice.toml -j 4`` on the 15.975 um
layout (commit 2ebc7e7's tree, 8 cores shared with other work) and from
``python -m nodal_slice.characterise --jobs 4 --corners ff``; the case
figures from ``.ci/run`` on a clean clone of commit 29b254d, held to 2 cores.

.. list-table:: Added runs, fsinv_x4 and the router cases
   :header-rows: 1

   * - item
     - runs
     - cost of one run
     - in all
   * - characterisation at ff
     - 26
     - 4.0 s CPU
     - 103 s CPU
   * - bench swing at ff
     - 1
     - 14.0 s CPU
     - 14 s CPU
   * - bench monotonic at ff
     - 1
     - 56.9 s CPU
     - 57 s CPU
   * - bench stress_index at ff, 3.6 V, -40 C and 125 C
     - 2
     - 96.4 s and 90.8 s CPU
     - 187 s CPU
   * - bench fast_step at tt and ss, and at 3.6 V, -40 C and 125 C on tt, ss and ff
     - 8
     - 66 s to 84 s CPU
     - 588 s CPU
   * - case layouts, eight cells in parallel
     - 8
     - 
     - 169 s wall on 2 cores
   * - ``signoff run signoff/cases.toml``, three corners
     - 1
     - 
     - 21 s wall on 2 cores

At ff the stress rows run only at 3.6 V, -40 C and 125 C: ff's own
condition is the first of these, and running it twice cost 80 s of CPU.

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

The figures below are for the thirteen cells at tt and ss, before ff was
added. With ff as a third Liberty corner the plan needs 5,031 runs, and
``nodal_slice.budget`` projects them with the costs of the run it reads.
At tt and ss the plan needs 3,354 characterisation runs. Each cell is assumed to run the benches of fsinv_x4, and only the nine
cells with the npn13G2 stage run stress_index. With the costs above:

.. list-table:: Projected CPU time of the plan (nodal_slice.budget)
   :header-rows: 1

   * - stage
     - CPU time
     - on 2 cores
   * - characterisation
     - 225 min
     - 113 min
   * - benches inside ``signoff run``
     - 124 min
     - 62 min
   * - in all, before layout, extraction, unit tests and the other checks
     - 349 min
     - 175 min

The plan does not fit. Characterisation alone takes almost twice the whole
60 minutes, against the 15 minutes that the architecture gives it, because a
run costs 4 s here against the 0.4 s to 0.8 s the architecture assumed. The
projection is listed as unmet in ``signoff/pending`` (``plan:study:budget``).

Ways to make room, none of them tried yet:

- a larger time-step limit in characterisation (10 ps today; a trial during
  the characteriser's development, not kept as a script, moved no delay or
  slew by more than 0.33 ps between 2 ps and 10 ps),
- one stress reference run per condition, shared by every bench and cell,
- the monotonic copies folded into stress_index, whose copies already span
  the index corners,
- a coarser maximum step in the benches (1 ps today), checked against the
  figures it moves.

No condition or index corner is to be dropped to make room.
