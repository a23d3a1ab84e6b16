Clamp diode study
=================

The paper's CMOS diode clamp (Full-Swing Complementary BiCMOS Logic Circuits,
section II) is a diode-connected device from the emitter to the base that
limits the reverse base-emitter voltage. The architecture keeps it in
fsinv_x4 only if a bench shows a mode in which it holds the reverse VBE below
BVEBO (1.0 V) and the stage without it does not.

Bench
-----

``benches/clamp.sp`` runs ten copies of the cell, each on its own IOVDD
source, through a supply collapse (IOVDD from VDD to 0 in tedge), a dip (a
collapse, 5 ns at 0 V, then a rise) and a power-up (IOVDD from 0 to VDD in
tedge, every node starting at 0 V). A is tied to IOVSS (Y high before the
event) or to the copy's own IOVDD (Y low). The load is either the largest
Liberty load (1.008 pF to IOVSS) or the pgate reference load. The bench
prints the peak of Y - X for every copy and the worst of them. The architecture
defines the event as 0.5 ns (tedge = 0.5n). Runs with ``--set tedge=0.1n``
show how a faster event behaves.

The clamp variant is ``benches/studies/fsinv_x4_clamp.spice``, which adds
MND, a diode-connected sg13_hv_nmos from Y to X at the minimum width with one
contact (0.30 um, Cnt.a plus twice Cnt.c), to ``cells/fsinv_x4.spice``. Every
run was made with ``benches/plain.py`` on the schematic netlists.

Results
-------

The worst copy was the collapse with Y low into 1.008 pF in every run below.
Y is held at IOVSS by the load while MCXP drags the base down with IOVDD.

.. list-table:: Peak reverse VBE, worst copy (clamp.sp)
   :header-rows: 1

   * - condition
     - 0.5 ns, without clamp
     - 0.5 ns, with clamp
     - 0.1 ns, without clamp
     - 0.1 ns, with clamp
   * - tt
     - 0.785 V
     - 0.781 V
     - 1.651 V
     - 1.637 V
   * - tt 3.6 V -40 C
     - 0.757 V
     - 0.755 V
     - 1.705 V
     - 1.689 V
   * - ss
     - 0.839 V
     - 0.833 V
     - 1.617 V
     - 1.604 V
   * - tt 3.6 V 125 C
     - 0.872 V
     - 0.863 V
     - 1.842 V
     - 1.824 V
   * - ss 3.6 V -40 C
     - 0.792 V
     - 0.790 V
     - 1.739 V
     - 1.724 V
   * - ss 3.6 V 125 C
     - 0.895 V
     - 0.886 V
     - 1.855 V
     - 1.838 V
   * - ff 3.6 V -40 C
     - 0.725 V
     - 0.723 V
     - 1.673 V
     - 1.657 V
   * - ff 3.6 V 125 C
     - 0.850 V
     - 0.842 V
     - 1.827 V
     - 1.809 V

The clamp lowers the peak by at most 0.018 V. In the 0.5 ns events the stage
stays below BVEBO without it, and in the 0.1 ns events it exceeds BVEBO with
or without it. No mode was found in which the clamp holds reverse VBE below
1.0 V where the stage without it does not, so the clamp is dropped. The
clamp-contact fault of the architecture has nothing to test and should stay
open in the pending list with this reason.

Where the base capacitance is tied
----------------------------------

The same bench decided how the base capacitance of fsinv_x4 (about 0.2 pF,
see the sizing study) is tied. The variants are in ``benches/studies/``.

.. list-table:: Peak reverse VBE, worst copy (clamp.sp), and peak IC (stress.sp)
   :header-rows: 1

   * - netlist
     - base capacitance
     - 0.5 ns, tt
     - 0.5 ns, tt 3.6 V -40 C
     - 0.1 ns, tt
     - peak IC, ff 3.6 V 125 C
   * - fsinv_x4
     - 18 um x 2 um to IOVSS, 22 um x 2 um to IOVDD
     - 0.785 V
     - 0.757 V
     - 1.651 V
     - 5.08 mA
   * - fsinv_x4_base_vss
     - 40 um x 2 um to IOVSS
     - 1.077 V
     - 1.045 V
     - 2.000 V
     - 6.74 mA
   * - fsinv_x4_base_vdd
     - 40 um x 2 um to IOVDD
     - 1.047 V
     - 1.024 V
     - 2.177 V
     - 5.04 mA
   * - fsinv_x4_no_base_cap
     - none
     - 0.474 V
     - 0.472 V
     - 0.768 V
     - 21.0 mA

All to IOVSS fails in a power-up into the pgate load, which couples Y up with
IOVDD while the base stays down. All to IOVDD fails in a collapse with Y low.
Splitting the capacitance passes every 0.5 ns event. Without it the stage
passes even at 0.1 ns, but carries three times ICMAX on every rising edge.

Known misses
------------

- A supply collapse of 0.1 ns with Y low and a grounded load gives 1.60 V to
  1.86 V of reverse VBE (table above), past BVEBO. It lies outside the 0.5 ns
  event that the architecture defines, so no row fails, but it is a real
  hazard of the base capacitance. The reverse VBE stays below 1.0 V from a
  0.5 ns edge on.
- In the 0.1 ns events Q1 of the worst copy peaks at 7.65 mA (clamp.sp,
  ``ic_q1_peak``, ff 3.6 V -40 C), past ICMAX. In the 0.5 ns events the
  largest peak is 2.41 mA at the same condition.
