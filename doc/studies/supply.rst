Supply rails
============

Every slice takes IOVDD and IOVSS from Metal3 rails that run across the full
80 um width, and the rails are fed from the pad ring every few slices. This
study sizes the rails and their Via2 connections for the case the second
review raised (case 4), in which every slice between two feeds toggles at the
maximum rate in the same instant.

Charge and current per slice
----------------------------

``benches/supply.sp`` runs one copy of fsinv_x4 with the smallest and one with
the largest Liberty input slew, each on its own IOVDD and IOVSS sources, at
100 MHz into the largest Liberty load (1.008 pF to the cell's IOVSS). It
reports the charge that IOVDD delivers per edge of Y in the second period, the
peak rail currents, and the mean IOVDD current at 100 MHz, each for the worse
copy. Every run was made with ``benches/plain.py`` on the schematic netlist.

.. list-table:: supply.sp, 1.008 pF, 100 MHz
   :header-rows: 1

   * - condition
     - charge, Y rising (pC)
     - charge, Y falling (pC)
     - charge per period (pC)
     - mean IOVDD current (mA)
     - peak rail current (mA)
   * - tt
     - 4.30
     - 0.77
     - 5.06
     - 0.506
     - 12.3
   * - ss
     - 3.85
     - 0.67
     - 4.51
     - 0.451
     - 7.7
   * - tt 3.6 V -40 C
     - 4.72
     - 0.88
     - 5.60
     - 0.560
     - 16.4
   * - tt 3.6 V 125 C
     - 4.71
     - 0.89
     - 5.60
     - 0.560
     - 17.3
   * - ss 3.6 V -40 C
     - 4.66
     - 0.82
     - 5.48
     - 0.548
     - 13.5
   * - ss 3.6 V 125 C
     - 4.66
     - 0.85
     - 5.50
     - 0.550
     - 14.5
   * - ff 3.6 V -40 C
     - 4.81
     - 0.94
     - 5.75
     - 0.575
     - 19.3
   * - ff 3.6 V 125 C
     - 4.78
     - 0.94
     - 5.72
     - 0.572
     - 20.2

The ff corner is mos_ff with hbt_bcs. Because the load returns to the cell's
own IOVSS, the peak IOVSS current equals the peak IOVDD current and falls on
the rising edge of Y. The rails are sized below with a mean current of
0.575 mA and a peak current of 20.2 mA per slice.

Limits and material values
--------------------------

The SG13G2 Process Specification gives these values. The kit's technology
LEF for sg13g2_stdcell gives the same current limits.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - source
   * - Metal3 mean current
     - 2 mA per um of width (0.6 mA below 0.3 um)
     - section 2.15, Maximum Current Densities (11 years at 105 C)
   * - Via2 mean current
     - 0.4 mA per via
     - section 2.15
   * - Metal3 sheet resistance
     - 103 mohm per square, maximum
     - section 2.13, Resistances, Line Width Deltas, Temperature Coefficients
   * - Metal3 temperature coefficient
     - 3500 ppm/K
     - section 2.13
   * - Via2 resistance
     - 20 ohm per via, maximum
     - section 2.14, Contact & Via Resistances

At 125 C the Metal3 sheet resistance is 103 mohm x (1 + 3500 ppm/K x 98 K) =
138 mohm per square. The peak current at 125 C (20.2 mA) times this value is
larger than the peak at -40 C (19.3 mA) times the cold value (79 mohm), so the
hot case sizes the rails.

Peak voltage drop
-----------------

The stated limit is a peak drop of 5 % of VDD on each rail at the condition
of the peak current (3.6 V, so 180 mV). Of this, 4 % (144 mV) is given to the
Metal3 rail and 1 % (36 mV) to the Via2 connection of each slice. The cell
sees the drops of IOVDD and IOVSS together, so its supply can fall by up to
10 % of VDD for the length of a rising edge when every slice switches at once.

The drop is computed for slices at an 80 um pitch, each drawing its peak
current at its centre, all at the same instant. With feeds at both ends of a
group of N slices the worst slice is in the middle. With a feed at one end it
is the last slice.

.. list-table:: Least Metal3 rail width per rail (each of IOVDD and IOVSS)
   :header-rows: 1

   * - slices between feeds
     - fed at both ends, 144 mV
     - fed at one end, 144 mV
     - mean current only, fed at both ends
   * - 1
     - 0.39 um
     - 0.78 um
     - 0.29 um
   * - 2
     - 0.78 um
     - 3.11 um
     - 0.29 um
   * - 3
     - 1.94 um
     - 6.99 um
     - 0.58 um
   * - 4
     - 3.11 um
     - 12.44 um
     - 0.58 um
   * - 6
     - 6.99 um
     - 27.98 um
     - 0.86 um
   * - 8
     - 12.44 um
     - 49.74 um
     - 1.15 um

The peak drop sets every width, not the mean current.

Proposal
--------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - slices between supply feeds
     - at most 4, with a feed at each end of the group
   * - Metal3 rail width, IOVDD and IOVSS each
     - at least 3.11 um (3.2 um gives a 140 mV peak drop)
   * - Via2 per rail connection of each slice
     - at least 12 (the mean current alone needs 2)
   * - peak drop per rail
     - 144 mV on Metal3 plus 34 mV across 12 vias, at 3.6 V

Twelve vias of 20 ohm carry the 20.2 mA peak with 34 mV. The mean current of
0.575 mA needs two vias at 0.4 mA each.

The cell's own supply and output paths carry the following mean currents at
100 MHz, against the section 2.15 limits (Metal1 1 mA/um, Metal2 2 mA/um,
Cont 0.3 mA, Via1 0.4 mA).

.. list-table:: Cell wiring from mean current
   :header-rows: 1

   * - path
     - mean current
     - Metal1
     - Metal2
     - Cont
     - Via1
   * - IOVDD or IOVSS trunk
     - 0.575 mA (supply.sp, ff 3.6 V -40 C)
     - 0.58 um
     - 0.3 um
     - 2
     - 2
   * - Y, where the emitters and MN2 join
     - 0.73 mA (2 x 1.008 pF x 3.6 V x 100 MHz)
     - 0.73 um
     - 0.37 um
     - 3
     - 2

These are mean-current figures. They do not include the peak drop inside the
cell, which the layout extraction will show.
