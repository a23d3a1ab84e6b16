Loads, input slews and toggle rate
==================================

The fs cells drive the pre-driver gates of the sg13g2_io output pads. This
study fixes the reference load, the Liberty load and input slew indexes and the
maximum toggle rate that every fs bench uses.

Each figure names the deck in ``benches/`` that produced it and the corner. The
decks were run with ``benches/plain.py`` on the schematic netlist. The corner
tt is mos_tt with hbt_typ at 3.3 V and 25 C, and ss is mos_ss with hbt_wcs at
3.0 V and 125 C.

Reference load
--------------

The reference load is the pgate net of sg13g2_IOPadOut30mA. In the kit's
sg13g2_io netlist that net drives the gate of sg13g2_Clamp_P15N15D, which holds
thirty 6.66 um fingers of sg13_hv_pmos at L = 0.6 um (199.8 um in all) and a
dpantenna from the gate to IOVDD. The fixture ``benches/fixtures/pgate_load.sp``
instantiates that subcircuit by name as ``pgate_load PGATE IOVDD IOVSS`` and
holds the pad node at IOVDD. The simulation must include the kit's sg13g2_io
SPICE netlist beside it.

The pad is held at IOVDD because that bias moves the most gate charge. In a
trial of the same measurement with the clamp instantiated directly (not kept
in ``benches/``), a pad held at IOVSS gave 410 fF and a pad at IOVDD/2 gave
423 fF at tt.

The equivalent capacitance is the charge that moves the gate from IOVSS to VDD
with a 2 ns ramp, divided by VDD.

.. list-table:: Equivalent capacitance of the reference load
   :header-rows: 1

   * - corner
     - rising gate
     - falling gate
     - run
   * - tt
     - 503.9 fF
     - 503.8 fF
     - refload.sp, tt
   * - ss
     - 482.2 fF
     - 482.1 fF
     - refload.sp, ss

Note that refload.sp instantiates no cell, so it runs with
``benches/plain.py`` only and cannot be a ``signoff`` bench.

Liberty load index
------------------

The load index spans 10 fF to twice the reference load. The larger of the two
equivalents (tt) sets the top, so the largest Liberty load is 1.008 pF. The
first four points are geometric from 10 fF to the reference load, with a ratio
of 3.69.

.. list-table:: Load index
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
----------------

Slews are 10 % to 90 % times of a straight ramp, so the full ramp is the slew
divided by 0.8. The smallest point, 20 ps, is the smallest input transition
that the kit's sg13g2_io Liberty tables use. The largest point, 0.75 ns, keeps
the cell inside the 33 mV full-swing margin at ss with the largest load within
the half period, with room for layout parasitics. The margin is lost near
1.3 ns. The points between are geometric with a ratio of about 2.5.

.. list-table:: Input slew index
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

The table below shows how the high-side shortfall at ss grows with the input
slew (swing.sp, ss, with ``--set ramp=`` at slew / 0.8). The sample instant is
the start of the next input ramp, so a slower input leaves less of the half
period.

.. list-table:: VDD - VOH against input slew, ss, 1.008 pF, 100 MHz
   :header-rows: 1

   * - slew (ns)
     - 0.02
     - 0.05
     - 0.12
     - 0.30
     - 0.75
     - 1.0
     - 1.5
     - 2.5
   * - VDD - VOH (mV)
     - 9.4
     - 9.7
     - 10.4
     - 12.4
     - 19.2
     - 24.5
     - 39.7
     - 99.8

The Liberty view should carry 0.75 ns as the max_transition of pin A, so that
timing analysis keeps every input inside the range where the swing holds. A
slew of 2.5 ns, the max_transition that the kit's sg13g2_io Liberty gives its
own inputs, misses the swing at ss by 67 mV.

Maximum toggle rate
-------------------

The maximum toggle rate is 100 MHz, so the half period is 5 ns. The kit's
sg13g2_io documentation (Input Performance notes) sets 100 MHz as the
frequency the pad cells are checked for. The output pad cannot make use of a
faster rate either. In the kit's slow sg13g2_io Liberty (3.0 V, 125 C) the
propagation delay of sg13g2_IOPadOut30mA from c2p to pad is 3.1 ns to 4.3 ns
into its smallest tabulated load, and its output transition is about 1.1 ns at
its max_capacitance of 2.63 pF. At 200 MHz the 2.5 ns half period would be
shorter than that delay.

The half period of 5 ns sets the swing bench and the supply study.
