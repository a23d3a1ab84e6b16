Simulation cost study
=====================

The characteriser and the benches used to spend most of their CPU time on
PSP evaluations of every MOS finger and on a fixed step. Three changes cut
that cost, and this study gives how far each figure moved.

The changes
-----------

.. list-table::
   :header-rows: 1

   * - change
     - before
     - now
   * - MOS fingers in the extracted netlist
     - one device each (54 in the four-follower fsinv_x4)
     - identical parallel fingers as one device with ``m`` (16 in the four-follower fsinv_x4)
   * - transient step of the characteriser
     - at most 10 ps, trtol 7
     - at most 50 ps, trtol 1
   * - transient step of the benches
     - at most 5 ps (fast_step 10 ps), trtol 7
     - at most 50 ps, trtol 1
   * - sweep steps of the stress reference
     - 0.5 mV (VBE) and 1 mV (VGS)
     - 5 mV and 10 mV
   * - kit libraries in the characteriser's decks
     - all six corner libraries
     - only those whose devices the netlist calls

The finger reduction (``nodal_slice/reduce.py``) merges only fingers with the
same model, the same four nets (drain and source may be swapped, with their
areas) and the same parameters. They carry the same voltages, and PSP's
``mult`` scales every current and charge, so the result is the same circuit.
``tests/test_reduce.py`` runs an inverter drawn as single fingers and its
reduced netlist through the same transient and finds the output within 1 uV
and the supply current within 1 nA. On the characteriser's point at 0.75 ns
and 1.008 pF (tt), the reduction alone left both delays and the time to 90 %
the same to 0.01 ps and cut the run from 4.0 s to 1.3 s of analysis time. The leakage of
the Liberty moved by about 1 % (6.011 pW to 5.950 pW for ``!A`` at tt), the
only figure that did. At the 1e-15 S gmin of the leakage runs, the fewer
devices leave fewer gmin paths.

With trtol 1, ngspice keeps its truncation error seven times smaller than by
default, so edges get short steps while quiet stretches get the 50 ps limit.
Dropping unused kit libraries changes no waveform (the same run gave a
byte-for-byte equal waveform file) and saves about 0.15 s of parsing a run.

How far the figures moved
-------------------------

``build/venv/bin/python tools/timestep.py`` runs the same work three times at
tt, ss and ff. The fine run has a 2 ps step limit with trtol 7, and the
stress reference at 0.5 mV and 1 mV. The former run has the step of each
deck before the change. The committed run has the settings above. Every run
uses the reduced netlist. The work is the characteriser's table point at the
four corners of the index and at the Verilog entry (0.12 ns, 0.504 pF), the
five benches of the sign-off, and the stress reference. The tables give the
largest move of each figure from the fine run over all runs of that kind,
from ``build/timestep/report.json`` of the run on the tree of commit 5d8f3eb,
made as ``python -m nodal_slice.timestep --jobs 8``.

.. list-table:: Liberty figures of the table points
   :header-rows: 1

   * - figure
     - former step
     - committed step
     - run of the committed move
   * - delay, rise
     - -0.17 ps (-0.04 %)
     - +1.72 ps (+0.78 %)
     - ff, 0.02 ns, 0.01 pF
   * - delay, fall
     - -0.16 ps (-0.03 %)
     - +2.02 ps (+0.76 %)
     - ss, 0.75 ns, 0.01 pF
   * - transition, rise
     - -0.20 ps (-0.03 %)
     - +2.35 ps (+0.30 %)
     - ss, 0.75 ns, 0.01 pF
   * - transition, fall
     - +0.22 ps (+0.06 %)
     - +3.36 ps (+0.58 %)
     - tt, 0.75 ns, 0.01 pF
   * - energy, rise
     - +2.0 fJ (+0.06 %)
     - +5.5 fJ (+0.09 %)
     - ff, 0.75 ns, 0.01 pF
   * - energy, fall
     - +4.3 fJ (+0.19 %)
     - -37.4 fJ (-0.93 %)
     - ff, 0.02 ns, 0.01 pF
   * - capacitance, rise
     - -0.56 fF (-0.59 %)
     - -0.46 fF (-0.51 %)
     - tt, 0.02 ns, 0.01 pF
   * - capacitance, fall
     - -0.17 fF (-0.19 %)
     - +0.14 fF (+0.16 %)
     - tt, 0.12 ns, 0.504 pF

.. list-table:: Stress figures of the benches
   :header-rows: 1

   * - figure
     - former step
     - committed step
     - run of the committed move
   * - peak VCE, unshunted
     - -1.7 mV
     - +3.0 mV
     - stress_index, ff
   * - peak VCE, shunted
     - -80.8 mV
     - -22.3 mV
     - rise90, tt
   * - peak reverse VBE
     - -2.8 mV
     - -2.1 mV
     - stress_index, tt
   * - peak IC per Nx
     - +21 uA (+0.69 %)
     - +36 uA (+4.56 %)
     - rise90, tt
   * - time above BVCEO
     - -10 ps (-0.81 %)
     - +95 ps (+6.13 %)
     - swing, ss
   * - base current at the peak
     - +9 uA
     - -8 uA
     - rise90, ff
   * - least base current
     - +18 uA
     - -13 uA
     - rise90, tt

.. list-table:: Other bench figures and the stress reference
   :header-rows: 1

   * - figure
     - former step
     - committed step
     - run of the committed move
   * - t_rise50
     - -0.09 ps
     - +1.47 ps (+0.67 %)
     - rise90, ff
   * - t_rise90
     - -0.09 ps
     - +1.16 ps (+0.19 %)
     - rise90, ff
   * - VDD - VOH
     - 0.00 mV
     - -0.05 mV
     - swing, ss
   * - crossings of 50 %
     - none
     - none
     - 
   * - peak reverse VBE of the 0.1 ns step
     - -0.19 mV
     - +0.56 mV
     - fast_step, ff
   * - turn-on VBE of the npn13G2
     - 0 (same sweep)
     - -0.15 mV
     - ff
   * - MOS thresholds
     - 0 (same sweep)
     - 0.35 mV at most
     - 

The rows that carry a limit moved little. Over the runs that feed them
(stress_index and fast_step), peak IC per Nx moved by 0.5 % at most, peak VCE
by 7 mV and reverse VBE by 2 mV. The 4.56 % of IC is in rise90 at tt
(0.79 mA), whose stress figures feed no row. The former 5 ps step was
further off than the committed one for the shunted VCE (81 mV at ss
stress_index), because a fixed step misses the short peak that trtol 1
finds. The time above BVCEO adds up sample intervals and is reported with no
limit. The Liberty figures stay well inside the 5 % or 2 ps that the arcs
check allows against its own simulation.

The CPU time that the changes save is in the run budget.
