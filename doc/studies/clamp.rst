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

The clamp variant is ``build/studies/variants/fsinv_x4_clamp.spice``, which
adds MND, a diode-connected sg13_hv_nmos from Y to X at the minimum width with
one contact (0.30 um, Cnt.a plus twice Cnt.c), to the first sizing of
fsinv_x4 (commit 6c5471c, written as ``fsinv_x4_first``). You write it, and
every other study netlist, with
``build/venv/bin/python benches/studies/variants.py``. Every run was made
with ``benches/plain.py`` on the schematic netlists.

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
see the sizing study) is tied. The variants are written into
``build/studies/variants/`` by the same script.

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

A clamp for the 0.1 ns supply step
----------------------------------

A supply step of 0.1 ns comes with charged-device ESD events and ground bounce
in an I/O ring, and it breaks two limits of the present cell. In a collapse
with Y low into 1.008 pF, MCXP drags the base below the emitter, and reverse
VBE reaches 1.855 V (clamp.sp, ss 3.6 V 125 C, tedge = 0.1n) against BVEBO
(1.0 V). In a power-up with A low into 1.008 pF, MCXP lifts the base with
IOVDD, and each npn13G2 peaks at 7.71 mA (stress record of clamp.sp, ff 3.6 V
-40 C, tedge = 0.1n) against ICMAX (7 mA at Nx = 2). The bench's own
``ic_q1_peak``, read from the model's collector current of Q1, gives 7.65 mA
in the same run. A clamp across base and emitter acts only on the first,
because it is off while the base is above the emitter. The second needs a
smaller part of the base capacitance on IOVDD, and that in turn lets the pgate
load couple Y further above a base held by MCXN, which the clamp must then
catch.
The 0.3 um clamp of the first section had no job in a 0.5 ns event. At
0.1 ns a clamp has one, but it must be far stronger.

Variants
~~~~~~~~

Every variant is the first sizing of fsinv_x4 (``fsinv_x4_first``, shown as
fsinv_x4 in the tables) with one change, named in its title line. The
variants are written into ``build/studies/variants/`` by
``benches/studies/variants.py``. MND is a diode-connected sg13_hv_nmos with
drain and gate on Y, source on X and body on IOVSS (l = 0.45 um, fingers of
at most 8 um). XQD is an npn13G2 with its collector on X and its base and
emitter on Y, so its base-collector junction is the clamp diode.

.. list-table:: Study netlists
   :header-rows: 1

   * - netlist
     - MCXN (l = 2 um)
     - MCXP (l = 2 um)
     - clamp from Y to X
   * - fsinv_x4
     - 18 um
     - 22 um
     - none
   * - fsinv_x4_clamp_w2, _w8, _w32, _w64, _w128
     - 18 um
     - 22 um
     - MND, 2, 8, 32, 64 or 128 um
   * - fsinv_x4_split_p16
     - 24 um
     - 16 um
     - none
   * - fsinv_x4_split_p12
     - 28 um
     - 12 um
     - none
   * - fsinv_x4_split_p16_clamp_w128
     - 24 um
     - 16 um
     - MND, 128 um
   * - fsinv_x4_split_p12_clamp_w128
     - 28 um
     - 12 um
     - MND, 128 um
   * - fsinv_x4_split_p12_npnbc_n2, _n4, _n8
     - 28 um
     - 12 um
     - XQD, one npn13G2 at Nx = 2, 4 or 8
   * - fsinv_x4_split_p12_npnbc_4x1
     - 28 um
     - 12 um
     - XQD1 to XQD4, four npn13G2 at Nx = 1

Every variant was run with ``benches/plain.py`` on its schematic netlist at
the six stress conditions (tt, ss and ff, each at 3.6 V, -40 C and 125 C),
with tedge = 0.1n and tedge = 0.5n. The sign-off conditions at the lower
supplies (tt 3.3 V 25 C, ss 3.0 V 125 C) were not run in this study. The
reverse VBE is the worst of the ten copies of clamp.sp. The peak IC is the
stress record's peak collector current of any npn13G2 in any copy, so it
covers the dip and both power-up copies.

Results
~~~~~~~

.. list-table:: Peak reverse VBE (V), worst copy, 0.1 ns (clamp.sp, tedge = 0.1n)
   :header-rows: 1

   * - netlist
     - tt 3.6 V -40 C
     - tt 3.6 V 125 C
     - ss 3.6 V -40 C
     - ss 3.6 V 125 C
     - ff 3.6 V -40 C
     - ff 3.6 V 125 C
   * - fsinv_x4
     - 1.705
     - 1.842
     - 1.739
     - 1.855
     - 1.673
     - 1.827
   * - fsinv_x4_clamp_w2
     - 1.606
     - 1.732
     - 1.643
     - 1.748
     - 1.572
     - 1.715
   * - fsinv_x4_clamp_w8
     - 1.395
     - 1.487
     - 1.435
     - 1.507
     - 1.357
     - 1.465
   * - fsinv_x4_clamp_w32
     - 1.109
     - 1.194
     - 1.158
     - 1.225
     - 1.062
     - 1.161
   * - fsinv_x4_clamp_w64
     - 0.962
     - 1.040
     - 1.014
     - 1.076
     - 0.911
     - 1.002
   * - fsinv_x4_clamp_w128
     - 0.834
     - 0.894
     - 0.888
     - 0.934
     - 0.781
     - 0.852
   * - fsinv_x4_split_p16
     - 1.488
     - 1.629
     - 1.523
     - 1.643
     - 1.456
     - 1.613
   * - fsinv_x4_split_p12
     - 1.452
     - 1.623
     - 1.511
     - 1.638
     - 1.409
     - 1.605
   * - fsinv_x4_split_p16_clamp_w128
     - 0.954
     - 0.984
     - 1.000
     - 1.010
     - 0.900
     - 0.956
   * - fsinv_x4_split_p12_clamp_w128
     - 1.043
     - 1.082
     - 1.103
     - 1.115
     - 0.976
     - 1.047
   * - fsinv_x4_split_p12_npnbc_n2
     - 0.987
     - 0.915
     - 1.004
     - 0.937
     - 0.972
     - 0.894
   * - fsinv_x4_split_p12_npnbc_n4
     - 0.936
     - 0.835
     - 0.949
     - 0.852
     - 0.925
     - 0.820
   * - fsinv_x4_split_p12_npnbc_n8
     - 0.898
     - 0.776
     - 0.908
     - 0.791
     - 0.890
     - 0.765
   * - fsinv_x4_split_p12_npnbc_4x1
     - 0.936
     - 0.835
     - 0.948
     - 0.853
     - 0.925
     - 0.820

.. list-table:: Peak reverse VBE (V), worst copy, 0.5 ns (clamp.sp, tedge = 0.5n)
   :header-rows: 1

   * - netlist
     - tt 3.6 V -40 C
     - tt 3.6 V 125 C
     - ss 3.6 V -40 C
     - ss 3.6 V 125 C
     - ff 3.6 V -40 C
     - ff 3.6 V 125 C
   * - fsinv_x4
     - 0.757
     - 0.872
     - 0.792
     - 0.895
     - 0.725
     - 0.850
   * - fsinv_x4_clamp_w2
     - 0.740
     - 0.819
     - 0.775
     - 0.840
     - 0.708
     - 0.798
   * - fsinv_x4_clamp_w8
     - 0.708
     - 0.712
     - 0.741
     - 0.730
     - 0.676
     - 0.694
   * - fsinv_x4_clamp_w32
     - 0.646
     - 0.612
     - 0.683
     - 0.633
     - 0.607
     - 0.589
   * - fsinv_x4_clamp_w64
     - 0.605
     - 0.562
     - 0.646
     - 0.588
     - 0.560
     - 0.535
   * - fsinv_x4_clamp_w128
     - 0.560
     - 0.511
     - 0.608
     - 0.542
     - 0.511
     - 0.480
   * - fsinv_x4_split_p16
     - 0.673
     - 0.766
     - 0.697
     - 0.786
     - 0.650
     - 0.746
   * - fsinv_x4_split_p12
     - 0.759
     - 0.847
     - 0.788
     - 0.877
     - 0.733
     - 0.820
   * - fsinv_x4_split_p16_clamp_w128
     - 0.535
     - 0.524
     - 0.576
     - 0.539
     - 0.492
     - 0.509
   * - fsinv_x4_split_p12_clamp_w128
     - 0.545
     - 0.605
     - 0.554
     - 0.623
     - 0.536
     - 0.586
   * - fsinv_x4_split_p12_npnbc_n2
     - 0.750
     - 0.707
     - 0.777
     - 0.720
     - 0.725
     - 0.696
   * - fsinv_x4_split_p12_npnbc_n4
     - 0.740
     - 0.679
     - 0.765
     - 0.691
     - 0.716
     - 0.669
   * - fsinv_x4_split_p12_npnbc_n8
     - 0.720
     - 0.651
     - 0.743
     - 0.662
     - 0.698
     - 0.643
   * - fsinv_x4_split_p12_npnbc_4x1
     - 0.743
     - 0.679
     - 0.768
     - 0.691
     - 0.718
     - 0.670

.. list-table:: Peak IC per npn13G2 (mA), every copy, 0.1 ns (stress record of clamp.sp, tedge = 0.1n)
   :header-rows: 1

   * - netlist
     - tt 3.6 V -40 C
     - tt 3.6 V 125 C
     - ss 3.6 V -40 C
     - ss 3.6 V 125 C
     - ff 3.6 V -40 C
     - ff 3.6 V 125 C
   * - fsinv_x4
     - 7.36
     - 6.81
     - 6.95
     - 6.50
     - 7.71
     - 7.08
   * - fsinv_x4_clamp_w2
     - 7.36
     - 6.82
     - 6.95
     - 6.50
     - 7.72
     - 7.08
   * - fsinv_x4_clamp_w8
     - 7.37
     - 6.83
     - 6.96
     - 6.51
     - 7.73
     - 7.10
   * - fsinv_x4_clamp_w32
     - 7.41
     - 6.87
     - 6.99
     - 6.55
     - 7.78
     - 7.14
   * - fsinv_x4_clamp_w64
     - 7.47
     - 6.95
     - 7.04
     - 6.62
     - 7.86
     - 7.23
   * - fsinv_x4_clamp_w128
     - 7.53
     - 7.04
     - 7.07
     - 6.69
     - 7.94
     - 7.34
   * - fsinv_x4_split_p16
     - 6.51
     - 6.12
     - 6.06
     - 5.78
     - 6.92
     - 6.41
   * - fsinv_x4_split_p12
     - 6.00
     - 5.78
     - 5.51
     - 5.41
     - 6.44
     - 6.11
   * - fsinv_x4_split_p16_clamp_w128
     - 6.67
     - 6.38
     - 6.16
     - 6.01
     - 7.12
     - 6.71
   * - fsinv_x4_split_p12_clamp_w128
     - 6.15
     - 6.07
     - 5.57
     - 5.64
     - 6.65
     - 6.44
   * - fsinv_x4_split_p12_npnbc_n2
     - 6.00
     - 5.79
     - 5.51
     - 5.42
     - 6.44
     - 6.11
   * - fsinv_x4_split_p12_npnbc_n4
     - 6.00
     - 5.80
     - 5.50
     - 5.43
     - 6.44
     - 6.12
   * - fsinv_x4_split_p12_npnbc_n8
     - 5.99
     - 5.82
     - 5.49
     - 5.44
     - 6.44
     - 6.14
   * - fsinv_x4_split_p12_npnbc_4x1
     - 5.99
     - 5.79
     - 5.49
     - 5.42
     - 6.43
     - 6.12

.. list-table:: Peak IC per npn13G2 (mA), every copy, 0.5 ns (stress record of clamp.sp, tedge = 0.5n)
   :header-rows: 1

   * - netlist
     - tt 3.6 V -40 C
     - tt 3.6 V 125 C
     - ss 3.6 V -40 C
     - ss 3.6 V 125 C
     - ff 3.6 V -40 C
     - ff 3.6 V 125 C
   * - fsinv_x4
     - 2.35
     - 2.13
     - 2.22
     - 2.01
     - 2.41
     - 2.18
   * - fsinv_x4_clamp_w2
     - 2.36
     - 2.13
     - 2.23
     - 2.01
     - 2.42
     - 2.18
   * - fsinv_x4_clamp_w8
     - 2.38
     - 2.14
     - 2.24
     - 2.02
     - 2.44
     - 2.19
   * - fsinv_x4_clamp_w32
     - 2.43
     - 2.17
     - 2.28
     - 2.04
     - 2.50
     - 2.22
   * - fsinv_x4_clamp_w64
     - 2.49
     - 2.21
     - 2.32
     - 2.08
     - 2.56
     - 2.27
   * - fsinv_x4_clamp_w128
     - 2.60
     - 2.28
     - 2.37
     - 2.15
     - 2.68
     - 2.35
   * - fsinv_x4_split_p16
     - 2.35
     - 2.15
     - 2.17
     - 1.99
     - 2.43
     - 2.23
   * - fsinv_x4_split_p12
     - 2.35
     - 2.15
     - 2.17
     - 1.98
     - 2.42
     - 2.26
   * - fsinv_x4_split_p16_clamp_w128
     - 2.51
     - 2.29
     - 2.34
     - 2.13
     - 2.60
     - 2.39
   * - fsinv_x4_split_p12_clamp_w128
     - 2.54
     - 2.30
     - 2.34
     - 2.12
     - 2.62
     - 2.42
   * - fsinv_x4_split_p12_npnbc_n2
     - 2.36
     - 2.16
     - 2.18
     - 1.99
     - 2.43
     - 2.26
   * - fsinv_x4_split_p12_npnbc_n4
     - 2.36
     - 2.16
     - 2.19
     - 1.99
     - 2.44
     - 2.27
   * - fsinv_x4_split_p12_npnbc_n8
     - 2.38
     - 2.17
     - 2.20
     - 2.00
     - 2.45
     - 2.28
   * - fsinv_x4_split_p12_npnbc_4x1
     - 2.36
     - 2.16
     - 2.19
     - 1.99
     - 2.44
     - 2.27

Where the dip or power-up copy with the pgate load is the worst, it is because
the pad's pgate net couples Y up with IOVDD while MCXN holds the base down.
Where the collapse with Y low into 1.008 pF is the worst, MCXP drags the base
below a grounded emitter.

Checks of the promising variants
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The variants that hold the IC limit in the 0.1 ns power-up were also run
through the benches of normal operation. The peak IC is the largest of Q1 to
Q4 over both slews. The t_rise90 rows of the specification are regression
guards over the extracted cell (0.87 ns at tt and 1.32 ns at ss), so compare
these schematic figures with the 0.834 ns and 1.238 ns of the present cell.

.. list-table:: Peak IC at the largest load (stress.sp, ff 3.6 V, 1.008 pF, 0.02 ns and 0.75 ns slews), swing (swing.sp, ss) and rise to 90 % (rise90.sp, tt and ss)
   :header-rows: 1

   * - netlist
     - peak IC, -40 C
     - peak IC, 125 C
     - VDD - VOH, ss
     - t_rise90, tt
     - t_rise90, ss
   * - fsinv_x4
     - 4.45 mA
     - 5.08 mA
     - 19.2 mV
     - 0.834 ns
     - 1.238 ns
   * - fsinv_x4_split_p16
     - 4.55 mA
     - 5.27 mA
     - not run
     - not run
     - not run
   * - fsinv_x4_split_p12
     - 4.66 mA
     - 5.49 mA
     - not run
     - not run
     - not run
   * - fsinv_x4_split_p16_clamp_w128
     - 4.34 mA
     - 4.88 mA
     - 25.2 mV
     - 0.904 ns
     - 1.348 ns
   * - fsinv_x4_split_p12_clamp_w128
     - 4.43 mA
     - 5.03 mA
     - 25.9 mV
     - 0.908 ns
     - 1.353 ns
   * - fsinv_x4_split_p12_npnbc_n2
     - 4.64 mA
     - 5.48 mA
     - 20.9 mV
     - 0.847 ns
     - 1.256 ns
   * - fsinv_x4_split_p12_npnbc_n4
     - 4.60 mA
     - 5.43 mA
     - 21.0 mV
     - 0.850 ns
     - 1.261 ns
   * - fsinv_x4_split_p12_npnbc_n8
     - 4.54 mA
     - 5.28 mA
     - 21.4 mV
     - 0.856 ns
     - 1.271 ns
   * - fsinv_x4_split_p12_npnbc_4x1
     - 4.58 mA
     - 5.41 mA
     - 21.1 mV
     - 0.851 ns
     - 1.263 ns

Screened variants
~~~~~~~~~~~~~~~~~

These netlists were run only at the two conditions below, because their first
runs already missed a limit or duplicated another variant. Their reverse VBE
is the stress record's, which covers the clamp device's own junction.

.. list-table:: Screening runs (clamp.sp, tedge = 0.1n)
   :header-rows: 1

   * - netlist
     - change
     - reverse VBE, ss 3.6 V 125 C
     - reverse VBE, ff 3.6 V -40 C
     - peak IC, ff 3.6 V -40 C
   * - fsinv_x4_split_p16_clamp_w64
     - MCXP 16 um, MCXN 24 um, MND 64 um
     - 1.160 V
     - 1.010 V
     - 7.05 mA
   * - fsinv_x4_split_p12_clamp_w64
     - MCXP 12 um, MCXN 28 um, MND 64 um
     - 1.267 V
     - 1.087 V
     - 6.57 mA
   * - fsinv_x4_npnbc_n2
     - XQD at Nx = 2 on the present MCXN and MCXP
     - 1.010 V
     - 1.042 V
     - 7.70 mA
   * - fsinv_x4_split_p12_npnbe_n2
     - MCXP 12 um, MCXN 28 um, and an npn13G2 (Nx = 2) with base and collector on Y and emitter on X
     - 0.913 V
     - 1.003 V
     - 6.47 mA

fsinv_x4_split_p12_npnbc_2x2 (two npn13G2 at Nx = 2 in place of XQD) was run
at ss 3.6 V -40 C and ff 3.6 V -40 C only. It gave 0.948 V and 0.925 V with
6.44 mA, within 1 mV and 0.01 mA of fsinv_x4_split_p12_npnbc_4x1.

What the runs show
~~~~~~~~~~~~~~~~~~

The hv nmos clamp does not hold the limits in any arrangement tried. With the
present MCXN and MCXP it needs 128 um to keep reverse VBE under 1.0 V at
0.1 ns, and the peak IC in the power-up rises with its width, from 7.71 mA
without it to 7.94 mA at 128 um (ff 3.6 V -40 C). With less of the base
capacitance on IOVDD the IC holds, but the pgate copies then need more clamp
than 128 um (1.115 V for fsinv_x4_split_p12_clamp_w128 and 1.010 V for
fsinv_x4_split_p16_clamp_w128, both at ss 3.6 V 125 C). The 128 um device also
loads the stage, so t_rise90 at tt grows to 0.904 ns and 0.908 ns against the
0.87 ns row, and VDD - VOH to 25 mV to 26 mV. The reason is the threshold. The
nmos conducts only above its threshold, which body effect raises once the
source X is above IOVSS, and it must carry the milliamperes that the base
capacitance moves in 0.1 ns with less than about 0.3 V of overdrive.

Moving base capacitance from IOVDD to IOVSS limits the base edge in a
power-up without tying X to a rail. MCXP at 12 um with MCXN at 28 um gives
6.44 mA in the 0.1 ns power-up (ff 3.6 V -40 C), and the peak IC at the
largest load in normal operation rises only from 5.08 mA to 5.49 mA. On its
own it leaves 1.638 V of reverse VBE in the dip with the pgate load (ss 3.6 V
125 C, tedge = 0.1n).

The base-collector junction of an npn13G2 is a much steeper clamp than the
nmos channel. With its emitter on its base, XQD conducts as a diode from Y to
X, and in normal operation it sees the forward VBE of Q1 to Q4 as reverse
bias across a junction rated for BVCBO (3.8 V). At Nx = 2 it misses by 4 mV
(1.004 V in the dip with the pgate load, ss 3.6 V -40 C). At Nx = 4 in total
it holds every limit. An npn13G2 connected as a diode across its own
base-emitter junction does not work, because that junction then sees the
forward VBE of Q1 to Q4 in reverse (1.003 V on the clamp device itself in the
stress record, ff 3.6 V -40 C, tedge = 0.1n).

Result
~~~~~~

fsinv_x4_split_p12_npnbc_4x1 holds every limit of this study at the six stress
conditions. It replaces the base capacitance and adds the clamp as follows::

   XMCXN IOVSS X IOVSS IOVSS sg13_hv_nmos w=28u l=2u ng=7 m=1
   XMCXP IOVDD X IOVDD IOVDD sg13_hv_pmos w=12u l=2u ng=3 m=1
   XQD1 X Y Y IOVSS npn13G2 Nx=1
   XQD2 X Y Y IOVSS npn13G2 Nx=1
   XQD3 X Y Y IOVSS npn13G2 Nx=1
   XQD4 X Y Y IOVSS npn13G2 Nx=1

.. list-table:: fsinv_x4_split_p12_npnbc_4x1 against its limits
   :header-rows: 1

   * - figure
     - worst value
     - run
     - limit
   * - reverse VBE, 0.1 ns step
     - 0.948 V
     - clamp.sp, ss 3.6 V -40 C, tedge = 0.1n, dip with the pgate load
     - 1.0 V
   * - reverse VBE, 0.5 ns step
     - 0.768 V
     - clamp.sp, ss 3.6 V -40 C, tedge = 0.5n, power-up with the pgate load
     - 1.0 V
   * - peak IC per npn13G2, 0.1 ns step
     - 6.43 mA
     - clamp.sp, ff 3.6 V -40 C, tedge = 0.1n
     - 7 mA
   * - peak IC per npn13G2, largest load
     - 5.41 mA
     - stress.sp, ff 3.6 V 125 C
     - 7 mA
   * - VDD - VOH
     - 21.1 mV
     - swing.sp, ss
     - 33 mV
   * - t_rise90
     - 0.851 ns and 1.263 ns
     - rise90.sp, tt and ss
     - 0.87 ns and 1.32 ns (extracted)

Four devices at Nx = 1 are used in place of one at Nx = 4, because the
project's npn13G2 primitive draws Nx = 1 or 2 only, and at Nx = 1 it draws
one collector contact bar for each device. Removing that contact leaves the
device's collector unconnected, which LVS should report, and removing the
whole clamp (fsinv_x4_split_p12) gives 1.638 V in the 0.1 ns dip, which the
fast supply-step row would report. Neither the layout nor that fault was run
in this study. The margin is small at -40 C (52 mV at ss, 75 mV at ff), where
the junction needs the most voltage. fsinv_x4_split_p12_npnbc_n8 shows that
twice the clamp gives 0.908 V, at 0.856 ns of t_rise90 at tt.

The following limits of this result must be kept in mind.

- In a clamping event XQD runs with its base-collector junction forward and
  VCE between about -1 V and 1 V. The kit's npn13G2 model card states its
  valid range as VBE 0.65 V to 0.96 V and VCE 0.4 V to 2.0 V, so these figures
  rest on the VBIC junction and substrate terms outside that range.
- The collector lead of one XQD carries at most 1.55 mA out of the device
  (clamp.sp, ff 3.6 V -40 C, tedge = 0.1n, collapse with Y low into the pgate
  load) and 1.48 mA at ss 3.6 V -40 C. How that current divides between the
  base-collector and the collector-substrate junction was not examined.
- Every figure is from the schematic netlist. The extracted cell, the
  sign-off conditions at the lower supplies (tt 3.3 V 25 C, ss 3.0 V 125 C),
  stress_index.sp and monotonic.sp were not run for any variant.
- The stress record of stress.sp with the recommended variant shows no new
  flag on XQD1 to XQD4 (peak VCE while unshunted 0.96 V at -40 C and 0.83 V at
  125 C). The peak unshunted
  VCE of Q1 to Q4 stays at 3.67 V (design review R2).

Known misses
------------

These were the misses of fsinv_x4 before this study. fsinv_x4_split_p12_npnbc_4x1
is now ``cells/fsinv_x4.spice``. After extraction its 0.1 ns supply step holds
at every stress condition: reverse VBE 0.83 V to 0.96 V and 1.80 mA to
3.13 mA per Nx unit (fast_step.sp, the fast_step rows of the signoff run of
``signoff/nodal-slice.toml`` on the 17.66 um layout), and the planted fault
``clamp_contact``, which removes the clamps' collector contact, fails lvs.

- A supply collapse of 0.1 ns with Y low and a grounded load gives 1.60 V to
  1.86 V of reverse VBE (table above), past BVEBO. It lies outside the 0.5 ns
  event that the architecture defines, so no row fails, but it is a real
  hazard of the base capacitance. The reverse VBE stays below 1.0 V from a
  0.5 ns edge on.
- In the 0.1 ns events Q1 of the worst copy peaks at 7.65 mA (clamp.sp,
  ``ic_q1_peak``, ff 3.6 V -40 C), past ICMAX. In the 0.5 ns events the
  largest peak is 2.41 mA at the same condition.
