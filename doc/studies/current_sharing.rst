Current sharing among the npn13G2
==================================

The pull-up of fsinv_x4 is four npn13G2 emitter followers in parallel, XQ1
to XQ4 (Nx = 2 each), with their collectors on IOVDD, their bases on X and
their emitters on Y. The netlist that ``signoff extract`` writes carries
wiring capacitance but no resistance, so in every simulation of the extracted
netlist the four devices share the current exactly. This study gives the
wiring resistance of each device's emitter and collector lead in the drawn
layout, and the peak collector current of each device once that resistance
is in the netlist.

Every figure here is from the 17.66 um layout that ``make`` builds at commit
7f9201c (``build/gds/fsinv_x4.gds``) and from the netlist that
``signoff extract signoff/nodal-slice.toml`` writes from it.

Lead paths
----------

The placer puts the four devices in band 0, left to right XQ2, XQ1, XQ4 and
XQ3 (``build/reports/fsinv_x4.place.txt``). The centres of their emitter pins
are at x = 29.34 um, 38.20 um, 47.06 um and 72.38 um, and the Y pin is at
x = 38.13 um on the core-side edge.

Each collector is the Metal1 pin of the kit's npn13G2 PCell. It is joined
straight to the Metal3 IOVDD rail below it by stacked Via1 and Via2 columns,
eight under XQ1 and XQ4 and nine under XQ2 and XQ3.

Each emitter is the Metal2 pin of the PCell. The router leaves it on a
0.2 um Metal2 branch that drops through one Via1 onto the Metal1 trunk of Y
in channel 0 (0.97 um wide). Three 0.2 um Metal2 risers, each with one Via1
onto that trunk, carry Y from the trunk at x = 37.9 um to 38.7 um up to the
pin. The branch of XQ1 lies in the same column as one of the risers, so XQ1
reaches the Y pin on Metal2 alone, with no cut in its path. The other three
each pass one Via1 and the length of the trunk to the risers.

Method
------

The resistance was measured from the GDS with KLayout's Python module
(``benches/studies/npn_wiring.py``), not extracted with Magic's extresist
flow. The script reads every Metal1, Via1, Metal2, Via2 and Metal3 shape,
traces the Y and IOVDD nets through the cuts, and builds a resistor network
of each net. A drawn wire between two points on it counts as its sheet
resistance times the length between them over its width, along its long
side. Each cut counts as one via resistance, because every cut of the kit is
0.19 um x 0.19 um, the size the via resistance is given for. A cut drawn
twice at one place counts once. Each device pin is
one node, as LVS reads it. A wire that overlaps a pin joins it at the middle
of the overlap, which adds about 0.35 ohm of Metal2 to each emitter branch,
the same for all four devices. The network is then reduced to the device pins
and the common node, which is the Y pin for the emitters and both ends of
the IOVDD rail for the collectors. KLayout was chosen because every wire and
cut of each path can be listed and checked by hand, and because the reduced
network goes straight into a copy of the extracted netlist. The extresist
flow was not tried.

Note that the rail is taken as fed from both ends of the slice, where it
abuts its neighbours. Where the I/O ring feeds it is outside the slice.

The script reads three sets of sheet and via resistance from the kit's own
files:

.. list-table:: Wiring resistance
   :header-rows: 1

   * - set
     - Metal1 (ohm/sq)
     - Metal2, Metal3 (ohm/sq)
     - Via1, Via2 (ohm per cut)
     - source
   * - typ
     - 0.110
     - 0.088
     - 9
     - the kit's typical ITF (TECHNOLOGY = sg13g2), CONDUCTOR RPSQ and VIA RPV
   * - high
     - 0.135
     - 0.103
     - 20
     - the kit's Magic technology (IHP SG13G2: Open Source rules and DRC), section Device and Parasitic extraction, high-end corner resistances
   * - low
     - 0.085
     - 0.073
     - 5
     - the same section, low-end corner resistances

The typical values of that Magic section are the same as the ITF's. Neither
gives a temperature coefficient, so the same values are used at -40 C and
125 C.

As a hand check of the collector of XQ2 with the typ set, nine stacked
columns of 18 ohm give 2.0 ohm, and the 3.105 um rail gives 0.83 ohm to the
left end and 1.44 ohm to the right end, 0.53 ohm in parallel. The sum is
2.53 ohm against the script's 2.51 ohm.

Resistance of each lead
-----------------------

Each figure is the resistance from one pin to the common node with the other
three pins of that net left open (``npn_wiring.py``, GDS of the 17.66 um
layout).

.. list-table:: Lead resistance (ohm)
   :header-rows: 1

   * - device
     - emitter, low
     - emitter, typ
     - emitter, high
     - collector, low
     - collector, typ
     - collector, high
   * - XQ1
     - 2.64
     - 3.28
     - 3.99
     - 1.71
     - 2.80
     - 5.64
   * - XQ2
     - 9.38
     - 15.58
     - 31.71
     - 1.53
     - 2.51
     - 5.04
   * - XQ3
     - 11.81
     - 18.71
     - 35.53
     - 1.26
     - 2.18
     - 4.65
   * - XQ4
     - 9.62
     - 15.87
     - 32.05
     - 1.69
     - 2.78
     - 5.62

The emitter leads differ by 12 ohm to 15 ohm at typ, almost all of it the
one Via1 of the branch and the Via1 of the risers, which XQ1 does not pass.
The collector leads differ by less than 1 ohm.

Netlist with the leads
----------------------

``npn_wiring.py`` writes ``build/yard/npn_leads/fsinv_x4_SET.spice`` for each
set: a copy of ``build/extracted/fsinv_x4.spice`` in which the four Nx = 2
npn13G2 sit on their own emitter and collector nodes, joined to Y and IOVDD
by the reduced network (a resistor from each pin to the common node and one
between each pair of pins). The four extracted instances share every net and
parameter, so they are renamed XQ1 to XQ4 in layout order. The other devices
and the wiring capacitance stay on Y and IOVDD, which now stand for the pin
and the rail.

Runs
----

``benches/studies/current_sharing.py`` runs ``benches/fast_step.sp`` and
``benches/stress_index.sp`` through ``nodal_slice.simulate.bench`` on the extracted
netlist (no lead resistance) and on each of the three copies, at ff 3.6 V
-40 C, ff 3.6 V 125 C and tt 3.3 V 25 C, two runs at a time. The low set
was added in a second call with ``--leads low``, tt at 3.6 V, -40 C and
125 C in a third with ``--conditions tt:3.6:-40 tt:3.6:125``, and ss at the
same supply and temperatures in a fourth. All 56 runs ended cleanly and
wrote their stress records. The run folders are
``build/yard/share/DECK_SET_CORNER_VDD_TEMP``.

The stress record finds a shunted base by a chain of channels from base to
emitter. In the copies the emitter of each npn13G2 is behind a resistor,
which is no channel, so the record no longer sees the shunt. At ff 3.6 V
-40 C, stress_index.sp reads 11.7 ns over BVCEO with the typ set against
1.27 ns without lead resistance. The VCE and time-over-BVCEO figures of the
copies are therefore not used, and only the collector current is taken from
them.

Peak collector current
----------------------

Each figure is the peak collector current per Nx unit of one device, the
largest over the copies of the deck. In fast_step.sp that is always the
power-up copy with A low into 1.008 pF (x7), and in stress_index.sp the
copy with the 0.02 ns slew into 1.008 pF (xfast_large). Without lead
resistance the four devices carry the same current, so that column holds one
figure.

.. list-table:: Peak IC per Nx unit (mA), fast_step.sp, extracted, nodal_slice.simulate.bench
   :header-rows: 1

   * - condition
     - leads
     - XQ1
     - XQ2
     - XQ3
     - XQ4
   * - ff 3.6 V -40 C
     - none
     - 3.110
     - 3.110
     - 3.110
     - 3.110
   * - ff 3.6 V -40 C
     - low
     - **4.114**
     - 2.624
     - 2.327
     - 2.534
   * - ff 3.6 V -40 C
     - typ
     - **4.605**
     - 2.304
     - 2.027
     - 2.220
   * - ff 3.6 V -40 C
     - high
     - **5.429**
     - 1.723
     - 1.547
     - 1.670
   * - ff 3.6 V 125 C
     - none
     - 2.997
     - 2.997
     - 2.997
     - 2.997
   * - ff 3.6 V 125 C
     - low
     - **3.845**
     - 2.562
     - 2.305
     - 2.483
   * - ff 3.6 V 125 C
     - typ
     - **4.280**
     - 2.276
     - 2.032
     - 2.201
   * - ff 3.6 V 125 C
     - high
     - **5.027**
     - 1.744
     - 1.584
     - 1.695
   * - tt 3.6 V -40 C
     - none
     - 2.875
     - 2.875
     - 2.875
     - 2.875
   * - tt 3.6 V -40 C
     - low
     - **3.541**
     - 2.445
     - 2.211
     - 2.374
   * - tt 3.6 V -40 C
     - typ
     - **3.887**
     - 2.169
     - 1.943
     - 2.101
   * - tt 3.6 V -40 C
     - high
     - **4.502**
     - 1.664
     - 1.510
     - 1.618
   * - tt 3.6 V 125 C
     - none
     - 2.825
     - 2.825
     - 2.825
     - 2.825
   * - tt 3.6 V 125 C
     - low
     - 3.439
     - 2.434
     - 2.221
     - 2.369
   * - tt 3.6 V 125 C
     - typ
     - **3.774**
     - 2.185
     - 1.976
     - 2.121
   * - tt 3.6 V 125 C
     - high
     - **4.370**
     - 1.708
     - 1.563
     - 1.663
   * - ss 3.6 V -40 C
     - none
     - 2.610
     - 2.610
     - 2.610
     - 2.610
   * - ss 3.6 V -40 C
     - low
     - 3.043
     - 2.224
     - 2.041
     - 2.169
   * - ss 3.6 V -40 C
     - typ
     - 3.286
     - 1.991
     - 1.809
     - 1.936
   * - ss 3.6 V -40 C
     - high
     - **3.735**
     - 1.552
     - 1.423
     - 1.513
   * - ss 3.6 V 125 C
     - none
     - 2.630
     - 2.630
     - 2.630
     - 2.630
   * - ss 3.6 V 125 C
     - low
     - 3.072
     - 2.279
     - 2.102
     - 2.224
   * - ss 3.6 V 125 C
     - typ
     - 3.327
     - 2.060
     - 1.884
     - 2.006
   * - ss 3.6 V 125 C
     - high
     - **3.798**
     - 1.637
     - 1.510
     - 1.598
   * - tt 3.3 V 25 C
     - none
     - 2.412
     - 2.412
     - 2.412
     - 2.412
   * - tt 3.3 V 25 C
     - low
     - 2.868
     - 2.016
     - 1.835
     - 1.961
   * - tt 3.3 V 25 C
     - typ
     - 3.116
     - 1.786
     - 1.612
     - 1.734
   * - tt 3.3 V 25 C
     - high
     - **3.560**
     - 1.368
     - 1.250
     - 1.332

.. list-table:: Peak IC per Nx unit (mA), stress_index.sp, extracted, nodal_slice.simulate.bench
   :header-rows: 1

   * - condition
     - leads
     - XQ1
     - XQ2
     - XQ3
     - XQ4
   * - ff 3.6 V -40 C
     - none
     - 2.123
     - 2.123
     - 2.123
     - 2.123
   * - ff 3.6 V -40 C
     - low
     - 2.749
     - 1.782
     - 1.586
     - 1.722
   * - ff 3.6 V -40 C
     - typ
     - 3.115
     - 1.587
     - 1.401
     - 1.531
   * - ff 3.6 V -40 C
     - high
     - **3.780**
     - 1.218
     - 1.094
     - 1.181
   * - ff 3.6 V 125 C
     - none
     - 2.325
     - 2.325
     - 2.325
     - 2.325
   * - ff 3.6 V 125 C
     - low
     - 2.780
     - 1.885
     - 1.702
     - 1.829
   * - ff 3.6 V 125 C
     - typ
     - 3.046
     - 1.661
     - 1.489
     - 1.608
   * - ff 3.6 V 125 C
     - high
     - **3.526**
     - 1.265
     - 1.151
     - 1.230
   * - tt 3.6 V -40 C
     - none
     - 1.812
     - 1.812
     - 1.812
     - 1.812
   * - tt 3.6 V -40 C
     - low
     - 2.250
     - 1.570
     - 1.423
     - 1.525
   * - tt 3.6 V -40 C
     - typ
     - 2.511
     - 1.420
     - 1.275
     - 1.376
   * - tt 3.6 V -40 C
     - high
     - 3.032
     - 1.128
     - 1.023
     - 1.097
   * - tt 3.6 V 125 C
     - none
     - 2.012
     - 2.012
     - 2.012
     - 2.012
   * - tt 3.6 V 125 C
     - low
     - 2.335
     - 1.676
     - 1.533
     - 1.632
   * - tt 3.6 V 125 C
     - typ
     - 2.530
     - 1.494
     - 1.356
     - 1.452
   * - tt 3.6 V 125 C
     - high
     - 2.916
     - 1.170
     - 1.073
     - 1.140
   * - ss 3.6 V -40 C
     - none
     - 1.491
     - 1.491
     - 1.491
     - 1.491
   * - ss 3.6 V -40 C
     - low
     - 1.792
     - 1.321
     - 1.215
     - 1.289
   * - ss 3.6 V -40 C
     - typ
     - 1.981
     - 1.212
     - 1.103
     - 1.179
   * - ss 3.6 V -40 C
     - high
     - 2.379
     - 0.991
     - 0.908
     - 0.966
   * - ss 3.6 V 125 C
     - none
     - 1.686
     - 1.686
     - 1.686
     - 1.686
   * - ss 3.6 V 125 C
     - low
     - 1.915
     - 1.438
     - 1.331
     - 1.405
   * - ss 3.6 V 125 C
     - typ
     - 2.082
     - 1.311
     - 1.202
     - 1.277
   * - ss 3.6 V 125 C
     - high
     - 2.395
     - 1.054
     - 0.973
     - 1.029
   * - tt 3.3 V 25 C
     - none
     - 1.368
     - 1.368
     - 1.368
     - 1.368
   * - tt 3.3 V 25 C
     - low
     - 1.667
     - 1.203
     - 1.102
     - 1.172
   * - tt 3.3 V 25 C
     - typ
     - 1.856
     - 1.099
     - 0.998
     - 1.068
   * - tt 3.3 V 25 C
     - high
     - 2.254
     - 0.894
     - 0.819
     - 0.871

Figures in bold are over ICMAX, 3.5 mA per Nx unit (SG13G2 Process
Specification, Bipolar Parameters, npn13g2).

Result
------

With no lead resistance every device meets ICMAX in every run above. With
the drawn wiring, XQ1 takes the largest share in every run, and it is the
only device over ICMAX, in 16 of the 42 runs with lead resistance.

- fast_step.sp, ff 3.6 V at -40 C and 125 C, every set (3.85 mA to 5.43 mA
  per Nx unit)
- fast_step.sp, tt 3.6 V at -40 C with every set and at 125 C with the typ
  and high sets (3.54 mA to 4.50 mA)
- fast_step.sp, ss 3.6 V at -40 C and 125 C, high set (3.74 mA and
  3.80 mA)
- fast_step.sp, tt 3.3 V 25 C, high set (3.56 mA)
- stress_index.sp, ff 3.6 V at -40 C and 125 C, high set (3.78 mA and
  3.53 mA)

XQ2, XQ3 and XQ4 stay at or below 2.63 mA per Nx unit in every run. So the
fast_step rows and the 3.6 V stress rows, which the extracted netlist meets
(3.11 mA per Nx unit at ff 3.6 V -40 C in fast_step.sp), would not be met by
the drawn layout once its wiring resistance is counted.

XQ1 wins because its emitter reaches the Y pin with no cut, while each of
the others passes the Via1 of its branch and then the riser Via1 (about
12 ohm more at typ). The dynamic emitter resistance of a device at its peak
(VT/IE, about 4 ohm at 6 mA) is smaller than that difference, so the
difference moves current from the other three into XQ1.

One trial shows how far a balanced path goes. A copy of the typ netlist with
12.3 ohm in series with the emitter of XQ1 (its emitter moved to a new node,
with the resistor from there to e_xq1), so that its lead is 15.6 ohm as
XQ2's, gives 3.21 mA per Nx unit on XQ1 and 2.32 mA to 2.64 mA on the others
at ff 3.6 V -40 C, and 3.09 mA and 2.29 mA to 2.58 mA at ff 3.6 V 125 C
(fast_step.sp, nodal_slice.simulate.bench, run folders
``build/yard/share/fast_step_typbal_ff_3.6V_-40C`` and ``_125C``). XQ1 still
leads, because the other three share the trunk and the risers, but it meets
ICMAX. A layout change that gives XQ1 its own cut, or routes every emitter
the same way, was not tried.

The five-follower sizing
------------------------

The sizing study kept a stage with five followers, XQ1 to XQ5, on a
17.58 um layout (``cells/fsinv_x4.spice`` after the merge of the sizing
study). The same scripts were run on it: ``benches/studies/npn_wiring.py``
on the layout that ``make`` builds from that netlist, and
``benches/studies/current_sharing.py --jobs 5 --conditions ff:3.6:-40
ff:3.6:125 tt:3.6:-40 tt:3.3:25``.

.. list-table:: Lead resistance of each device, five followers (ohm)
   :header-rows: 1

   * - device
     - emitter low / typ / high
     - collector low / typ / high
   * - XQ1
     - 12.76 / 20.41 / 39.26
     - 1.35 / 2.38 / 5.15
   * - XQ2
     - 10.87 / 17.94 / 36.22
     - 1.67 / 2.76 / 5.60
   * - XQ3
     - 12.05 / 19.49 / 38.14
     - 1.37 / 2.31 / 4.80
   * - XQ4
     - 11.17 / 18.35 / 36.73
     - 1.62 / 2.70 / 5.52
   * - XQ5
     - 12.17 / 19.62 / 38.28
     - 1.51 / 2.56 / 5.36

Here no emitter reaches the Y pin without a cut, so the emitter leads lie
within 2.5 ohm of each other at typ. Each lead also degenerates its device,
so every device carries less than the shared figure without resistance.

.. list-table:: Peak IC per Nx unit, five followers (mA, ICMAX 3.5)
   :header-rows: 1

   * - deck and condition
     - no resistance
     - typ, least to most
     - low, most
     - high, most
   * - fast_step.sp, ff 3.6 V -40 C
     - 3.287
     - 2.338 (XQ1) to 2.818 (XQ2)
     - 3.122 (XQ2)
     - 2.163 (XQ2)
   * - fast_step.sp, ff 3.6 V 125 C
     - 3.023
     - 2.215 (XQ1) to 2.616 (XQ2)
     - 2.868 (XQ2)
     - 2.055 (XQ2)
   * - fast_step.sp, tt 3.6 V -40 C
     - 3.014
     - 2.118 (XQ1) to 2.485 (XQ2)
     - 2.761 (XQ2)
     - 1.906 (XQ2)
   * - fast_step.sp, tt 3.3 V 25 C
     - 2.504
     - 1.678 (XQ1) to 1.948 (XQ2)
     - 2.195 (XQ2)
     - 1.478 (XQ2)
   * - stress_index.sp, ff 3.6 V -40 C
     - 2.766
     - 2.001 (XQ1) to 2.417 (XQ2)
     - 2.555 (XQ2)
     - 2.125 (XQ2)
   * - stress_index.sp, ff 3.6 V 125 C
     - 2.959
     - 1.915 (XQ1) to 2.263 (XQ2)
     - 2.481 (XQ2)
     - 1.882 (XQ2)
   * - stress_index.sp, tt 3.6 V -40 C
     - 2.341
     - 1.759 (XQ1) to 2.071 (XQ2)
     - 2.187 (XQ2)
     - 1.844 (XQ2)
   * - stress_index.sp, tt 3.3 V 25 C
     - 1.772
     - 1.375 (XQ1) to 1.600 (XQ2)
     - 1.666 (XQ2)
     - 1.435 (XQ2)

No device passes ICMAX in any of the 24 runs with resistance. The largest is
XQ2 at 3.12 mA per Nx unit (fast_step.sp, ff 3.6 V -40 C, low set), and the
spread at typ is about 20 % (XQ2 over XQ1). ss was not run for this sizing.

Not covered
-----------

- ss was run at 3.6 V only, not at its own 3.0 V and 125 C.
- The Metal3 rail feed is assumed at both slice ends. A feed at one end
  would add up to 2.3 ohm (typ) to the collector of the device farthest from
  it.
- No temperature coefficient of the wiring resistance was applied.
- The base leads (X) and the clamps QD1 to QD4 were left without resistance.
