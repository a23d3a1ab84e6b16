Extraction bound study
======================

The netlist that ``signoff extract`` writes from the layout of fsinv_x4 marks
every MOS ``pre_layout=0``. The kit's hv MOS model then shortens its overlap
length (both types), shifts the length of its channel charge (pmos) and drops
its fringe term (nmos), which a full extraction would add back. Magic writes
wiring capacitance only (15 capacitors in fsinv_x4) and no gate-to-contact
coupling. This study runs the same extracted netlist a
second time with every MOS at ``pre_layout=1``, which adds the model's whole
overlap and fringe capacitance on top of Magic's wiring, and so gives an
upper-side bound.

The runs
--------

``benches/studies/extraction_bound.py`` writes the bound netlist into
``build/studies/extraction_bound/`` with ``nodal_slice.simulate.extraction``,
then runs three decks through ``nodal_slice.simulate.bench`` on the extracted
netlist, the bound netlist and the schematic, at tt, ss and ff with each
corner's own supply and temperature. You need ``make`` and ``signoff extract
signoff/nodal-slice.toml`` first.

.. list-table::
   :header-rows: 1

   * - deck
     - figures
   * - ``benches/studies/pin_cap_extracted.sp``
     - charge into A over each edge, and that charge over the swing, largest of
       four copies at the corners of the Liberty index
   * - ``benches/rise90.sp``
     - A at 50 % to Y at 90 %, 0.02 ns slew, pgate reference load
   * - ``benches/studies/refload_delay.sp``
     - A at 50 % to Y at 50 %, both edges, 0.02 ns slew, pgate reference load

The table gives the run of the script on commit a850547, on the 17.295 um
layout of the same commit. The schematic runs at the kit's default
``pre_layout=1`` without wiring capacitance.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - extracted
     - pre_layout=1
     - schematic
   * - pin A
     - tt
     - 88.4 fF
     - 115.2 fF
     - 90.9 fF
   * - pin A
     - ss
     - 85.0 fF
     - 111.1 fF
     - 86.5 fF
   * - pin A
     - ff
     - 92.4 fF
     - 120.1 fF
     - 95.9 fF
   * - rise to 90 %
     - tt
     - 0.639 ns
     - 0.690 ns
     - 0.609 ns
   * - rise to 90 %
     - ss
     - 0.955 ns
     - 1.032 ns
     - 0.901 ns
   * - rise to 90 %
     - ff
     - 0.458 ns
     - 0.495 ns
     - 0.446 ns
   * - rise delay to 50 %
     - tt
     - 198.2 ps
     - 213.1 ps
     - 179.3 ps
   * - rise delay to 50 %
     - ss
     - 293.9 ps
     - 315.5 ps
     - 265.2 ps
   * - rise delay to 50 %
     - ff
     - 140.1 ps
     - 150.9 ps
     - 126.4 ps
   * - fall delay to 50 %
     - tt
     - 251.8 ps
     - 266.4 ps
     - 234.4 ps
   * - fall delay to 50 %
     - ss
     - 342.4 ps
     - 362.1 ps
     - 314.8 ps
   * - fall delay to 50 %
     - ff
     - 210.6 ps
     - 222.7 ps
     - 199.5 ps

Pin A grows by 30 % to 31 % at every corner, the rise delays by 7 % to 8 %
and the fall delays by 6 %. The rise and fall capacitance of pin A differ by
less than 0.2 fF in every run. On the extracted netlist the deck agrees with
the Liberty's pin A (88.4 fF at tt, 84.9 fF at ss, ``make characterise`` on
commit 47c2021 from the 17.295 um layout) to 0.1 fF.

Hand check of pin A
-------------------

At tt the rising window moves 291.7 fC into pin A of the extracted netlist,
and 291.7 fC over 3.3 V is 88.4 fF, the printed rise capacitance. The falling
window moves -291.5 fC, so charge leaves A while A falls. With the windows
swapped, both capacitances would come out negative.

The gates on A are MP1 (hv pmos, 24 um by 0.45 um) and MN1 with MN2 (hv nmos,
16 um by 0.45 um). The kit's model cards give an oxide thickness of 6.945 nm
and 7.4256 nm, which with a relative permittivity of 3.9 is 4.97 fF/um² and
4.65 fF/um². W L Cox is then 53.7 fF and 33.5 fF. The wiring capacitors on A
in the extracted netlist add 15.1 fF, for 102.3 fF in all. The measured
88.4 fF lies 14 % below that sum, because the channel is not held in
inversion over the whole swing, and a factor of 2 either way (44 fF or
177 fF) would stand out. With pre_layout=1 pin A grows by 26.8 fF, or
0.67 fF per um of the 40 um of gate width on A.
