Slice template
==============

Every slice shares one template, so that any two slices abut in any order and beside any sg13g2_io cell. The template is built by ``nodal_slice/template.py`` from the kit's DRC rule table, the sg13g2_io LEF and GDS, and the supply figures in ``cells/supply.toml``. No geometric value is typed by hand.

Frame
-----

The slice is as wide as sg13g2_IOPadOut30mA in the sg13g2_io LEF. Its depth is whatever the placer and router reach, on the 5 nm grid. The pad-side edge is at y = 0 and abuts the pad's core-side edge. The core-side edge is at the top.

Supply rails
------------

IOVSS and IOVDD enter on Metal3 rails that run across the full width, IOVSS nearest the pad. Each rail starts at a fixed distance from the pad-side edge, so rails of neighbouring slices join by abutment. The gap to the pad's own Metal3 and between the rails follows the wide-line spacing (Mn.e, or Mn.f for lines wider than 10 um). The rail width is the larger of two needs of the slices between two supply feeds: their mean current against the kit's DCCURRENTDENSITY for Metal3, and the stated peak drop with every slice at its peak current, using the kit's Metal3 sheet resistance. Each slice must also reach each rail through enough Via2 for the same current and drop, and the router stops where it has fewer. The figures are in ``cells/supply.toml`` and come from the supply rails study.

Signal pins
-----------

Signal pins are Metal2 stubs on the router's Metal2 columns, at the core-side edge only. No slice net reaches the pad-side edge, so no slice can touch the pad's c2p input, which drives thin-oxide gates at the 1.2 V core supply. A unit test abuts each slice to sg13g2_IOPadOut30mA and follows the c2p net through Metal1 to Metal3.

Keep-backs
----------

Every drawn layer is kept back from each edge. The keep-backs satisfy every two-layer spacing rule of the table across a shared edge, so a slice clears another slice and the same slice turned over. At the side edges they also clear the sg13g2_io filler, whose NWell reaches past its own edge, and at the pad-side edge they clear the shapes that any sg13g2_io cell draws near its core-side edge. Where a pair is short, the deficit is shared between the two layers and snapped up to the grid.

Wells, implants and ties
------------------------

NWell, pSD and ThickGateOx are drawn per device group, with their edges on the grid. Each NMOS group stands on a ptap1 strip and each PMOS group on an ntap1 strip inside its NWell, both as long as the group. The placer stops with an error if any device lies farther from its strip than the latch-up distances LU.a and LU.b.

Values
------

The table below is written by ``python -m nodal_slice.template`` (``make views``), and sign-off compares it with a fresh build.

.. include:: template_values.rst
