Unshunted rise study
====================

Every npn13G2 of fsinv_x4 spends part of each edge with its base unshunted
while VCE is above BVCEO (1.4 V, SG13G2 Process Specification, Bipolar
Parameters, npn13g2). This is finding R2 of the design review. The limit
stays binding, and every flagged edge is listed here as unmet.

Definition
----------

The stress record (``nodal_slice/simulate/stress.py``) judges each npn13G2 at every
time point of a run. A base counts as shunted only while VBE is below the
turn-on voltage V_on of that corner (the VBE at which IC is 1 uA per Nx unit
at VCE = 1 V) and a chain of channels with at least 0.3 V of gate overdrive
joins base and emitter. In fsinv_x4 the chains are MN1 and MPS directly, and
MP1, MP5, MN5 and MN2 through both rails. Every other instant is unshunted. A
window is a stretch of time points that are unshunted with VCE above 1.4 V.

Windows arise in three ways, which the tables tell apart by the IC at the
peak:

- At the start of every rising edge of Y, A has turned MN1 off and Z still
  holds MPS off, so no chain conducts while VBE is still below V_on. The
  falling input pulls Y below IOVSS through the gate-drain capacitance of MN2
  and MN1, so VCE passes the supply. The peak VCE of the window falls here,
  with the device not yet conducting (IC at the peak is -0.03 mA to
  +0.02 mA).
- Later in the same window, MP1 drives the base above V_on while VCE is still
  near the supply, and the device carries its peak collector current. This is
  the driven, unshunted rise of the architecture's breakdown hazard. The base
  current turns negative in it (avalanche in the kit's VBIC card).
- On a falling edge of Y, VBE is still above V_on when A starts to rise and
  MN1 has not reached 0.3 V of overdrive, so short windows with up to 0.85 mA
  are flagged too. Design review R2 names only rising edges.

Runs
----

Every figure comes from ``benches/stress_index.sp``: six copies of fsinv_x4
from the extracted netlist, at input slews of 0.02 ns (copies ``xfast_*``)
and 0.75 ns (``xslow_*``) into 10 fF (``*_small``), the pgate reference load
(``*_ref``) and 1.008 pF (``*_large``), each toggling for two periods at
100 MHz. The tt, ss and 3.6 V runs are those of ``signoff run`` on commit
53d85fc (the stress_index bench). The ff runs (mos_ff, hbt_bcs, 3.6 V) were
made with ``build/venv/bin/python -m nodal_slice.simulate.bench benches/stress_index.sp
--corner ff --vdd 3.6 --temp -40`` (and ``--temp 125``) on the same netlist,
because the ff corner is not yet a sign-off corner. The tables were written
from these runs' stress records by ``nodal_slice.stress_report``, now
``tools/stress_report.py``.

Results
-------

Each figure is the worst over the copies flagged at that condition. A copy
makes two edges of each kind, and each of its four npn13G2 sees each window.

.. list-table:: Flagged edges of fsinv_x4 (stress_index.sp, extracted)
   :header-rows: 1

   * - condition
     - edge of Y
     - copies flagged
     - peak VCE
     - peak IC in a window
     - window length
     - least base current
   * - tt 3.3 V 25 C
     - rising
     - 6 of 6
     - 3.76 V
     - 2.78 mA
     - 0.34 to 0.35 ns
     - -0.127 mA
   * - tt 3.3 V 25 C
     - falling
     - 4 of 6
     - 3.04 V
     - 0.59 mA
     - 0.13 to 0.39 ns
     - -0.033 mA
   * - ss 3.0 V 125 C
     - rising
     - 6 of 6
     - 3.46 V
     - 1.74 mA
     - 0.46 to 0.49 ns
     - -0.089 mA
   * - ss 3.0 V 125 C
     - falling
     - 6 of 6
     - 2.78 V
     - 0.42 mA
     - 0.19 to 0.57 ns
     - -0.024 mA
   * - tt 3.6 V -40 C
     - rising
     - 6 of 6
     - 4.04 V
     - 3.69 mA
     - 0.30 to 0.31 ns
     - -0.181 mA
   * - tt 3.6 V -40 C
     - falling
     - 3 of 6
     - 3.32 V
     - 0.80 mA
     - 0.08 to 0.34 ns
     - -0.044 mA
   * - tt 3.6 V 125 C
     - rising
     - 6 of 6
     - 4.14 V
     - 4.07 mA
     - 0.35 to 0.39 ns
     - -0.510 mA
   * - tt 3.6 V 125 C
     - falling
     - 6 of 6
     - 3.36 V
     - 0.69 mA
     - 0.26 to 0.63 ns
     - -0.066 mA
   * - ss 3.6 V -40 C
     - rising
     - 6 of 6
     - 4.04 V
     - 3.03 mA
     - 0.36 to 0.38 ns
     - -0.145 mA
   * - ss 3.6 V -40 C
     - falling
     - 4 of 6
     - 3.34 V
     - 0.75 mA
     - 0.06 to 0.37 ns
     - -0.049 mA
   * - ss 3.6 V 125 C
     - rising
     - 6 of 6
     - 4.13 V
     - 3.41 mA
     - 0.43 to 0.44 ns
     - -0.424 mA
   * - ss 3.6 V 125 C
     - falling
     - 6 of 6
     - 3.36 V
     - 0.67 mA
     - 0.29 to 0.67 ns
     - -0.061 mA
   * - ff 3.6 V -40 C
     - rising
     - 6 of 6
     - 4.04 V
     - 4.33 mA
     - 0.25 to 0.27 ns
     - -0.220 mA
   * - ff 3.6 V -40 C
     - falling
     - 3 of 6
     - 3.32 V
     - 0.85 mA
     - 0.04 to 0.32 ns
     - -0.045 mA
   * - ff 3.6 V 125 C
     - rising
     - 6 of 6
     - 4.14 V
     - 4.69 mA
     - 0.31 to 0.36 ns
     - -0.606 mA
   * - ff 3.6 V 125 C
     - falling
     - 6 of 6
     - 3.36 V
     - 0.72 mA
     - 0.24 to 0.60 ns
     - -0.072 mA

Every rising edge of every copy is flagged at every condition, and so are
the falling edges of three to six of the six copies. No condition holds the
1.4 V limit. The unshunted-VCE rows of ``signoff run`` fail for this reason
and stand in ``signoff/pending``.

Checks of the record
--------------------

Each figure of the record that ``signoff`` does not simulate again was
compared once with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - result
     - run
   * - V_on at tt, 25 C
     - VBE = NF VT ln(IC / IS(T)) from the kit's npn13G2 card
     - 0.668 V simulated, 0.666 V by hand (0.6682 V and 0.6655 V)
     - ``tests/test_stress.py``
   * - peak IC per device
     - C dV/dt of a follower driving 1 pF from a 1.25 V/ns base ramp, plus its 100 kOhm load
     - 1.286 mA simulated, 1.278 mA by hand
     - ``tests/test_stress.py``
   * - peak IC per device
     - the device's own ``@q[ic]``, measured by the deck in the same run
     - 5.040 mA against 5.079 mA
     - stress.sp with ``benches/plain.py``, schematic, ff 3.6 V 125 C
   * - peak reverse VBE, peak VCE
     - the deck's own measures of the same waveforms
     - 0.0698 V and 3.667 V in both
     - stress.sp with ``benches/plain.py``, schematic, ff 3.6 V 125 C
   * - base current
     - one 0 V source in the shared base lead against the sum of the four per-device sources
     - within 2 % of the largest base current at every time point
     - ``tests/test_stress.py``, schematic, tt
   * - time above BVCEO, one window
     - the ramp time until VE reaches 1.9 V, with VBE at 1.28 mA from V_on, NF VT ln(640) and the card's emitter resistance
     - 2.405 ns simulated, 2.404 ns by hand
     - ``tests/test_stress.py``

The base current at the peak VCE and its least value in a window were not
compared with a second measurement beyond the probe check above.

Per copy
--------

The tables below give each copy and edge. "IC at peak" is the collector
current at the instant of the peak VCE, "peak IC" the largest in any of its
windows, "longest" the longest window, and "IB reversed" the longest time
with the base current negative in a window.

.. include:: unshunted_tables.rst
