Placer search study
===================

The placer improves finger counts and device order by a hill climb with a
fixed seed and a fixed count of moves. This study gives the cost of one move,
the depth that a longer search buys for every cell and router case, and the
count that was chosen from the two.

How a move is judged
--------------------

A move changes one device's finger count or swaps two devices, and it is kept
when the slice gets no deeper. Each move goes through three steps. The costs
are those of the layout time run below (``nodal_slice.layout_speed`` on
commit 4a39a6b, one core).

.. list-table::
   :header-rows: 1

   * - step
     - what it does
     - cost on fsinv_x4
   * - placement
     - packs each family into groups above its tie strip; a group's packing is kept by its members and their order, so only the groups that a move changed are packed again
     - with the estimate, 7.3 ms a move
   * - estimate
     - stacks the bands and channels and takes the depth that the router fixes before it fills any column
     - (included above)
   * - full route
     - fills the columns, only where the estimate is no deeper than the best slice so far, and once for each order and set of finger counts
     - 15.5 ms a route, 270 routes in 1,000 moves

The router never draws past the depth of its plan. A route whose shapes reach
past it fails, and a pin runs to the core-side edge by design. The estimate is
therefore exactly the routed depth whenever the route succeeds, and a move
whose estimate is deeper than the best slice cannot be kept. Skipping its
route leaves the acceptance rule, the result and the random number stream as
they were. ``tests/test_search.py`` holds this in two ways. It estimates and
routes 200 placements of every cell and router case, each routed from scratch
on a second copy, and finds no estimate above its routed depth. It also runs
fsinv_x4 and two_band at 200 moves with and without the estimate, and finds
the same placements tried in the same order and the same result.

New cuts are checked only against the cuts of their own and the eight
neighbouring buckets, each as wide as a cut and its spacing. The views of
fsinv_x4 routed by this router and by the router of commit 52ce9ae from the
same placement are equal byte for byte (GDS, LEF and Verilog,
``tests/router_views.py`` and ``tests/test_search.py``).

Two faults of the earlier placer came to light here and are fixed. When a
family was split into groups, the members of each group stayed where the
trial pack of the next, longer group had put them. In the cases seen
(fsinv_x4 within the first 14 moves of the seed) that was 0.02 um above the
place that their own group's tie strip and implants were drawn for. The members
are now seated at their own group's packing, which
``test_split_groups_hold_their_own_packing`` checks over 30 moves.
``build.synthesise`` also had a default folder for the netlists that no caller
reached and that raised a TypeError when used. The folder is now a required
argument.

Layout time
-----------

``build/venv/bin/python tools/layout_speed.py`` builds every cell and router
case in one process on one core. The figures below are from its run as
``nodal_slice.layout_speed`` (``taskset -c 7``, commit 4a39a6b, 1,000 moves). The
earlier figures are the CPU time of ``build.synthesise`` at commit 52ce9ae
(200 moves, each cell in one process on its own core).

.. list-table::
   :header-rows: 1

   * - cell or case
     - before, 200 moves (s)
     - now, 1,000 moves (s)
     - routed
     - ms a route
     - ms a move
   * - fsinv_x4
     - 44.0
     - 12.1
     - 270
     - 15.5
     - 7.3
   * - n_drain_rail
     - 5.7
     - 1.1
     - 14
     - 2.3
     - 0.7
   * - p_drain_rail
     - 4.2
     - 1.1
     - 14
     - 2.4
     - 0.7
   * - source_rail
     - 4.7
     - 1.1
     - 14
     - 2.3
     - 0.6
   * - p_source_tap
     - 3.5
     - 1.1
     - 14
     - 2.4
     - 0.7
   * - n_drain_rail_band2
     - 39.4
     - 4.4
     - 192
     - 12.4
     - 1.6
   * - p_drain_rail_band2
     - 26.4
     - 2.1
     - 29
     - 13.1
     - 1.3
   * - source_rail_band2
     - 25.1
     - 2.1
     - 29
     - 13.0
     - 1.3
   * - two_band
     - 30.0
     - 11.8
     - 429
     - 14.8
     - 5.0
   * - latch_core
     - not built
     - 11.3
     - 503
     - 10.8
     - 5.4
   * - mux_core
     - not built
     - 9.4
     - 459
     - 11.5
     - 3.7

A move of fsinv_x4 (placement and estimate) takes 7.3 ms, under the 10 ms
target. Its build takes 12.1 s, over the 10 s target, because a quarter of
its moves tie the best depth and must be routed in full.

Depth against move count
------------------------

``build/venv/bin/python tools/search_study.py`` runs one
search of 20,000 moves for each cell and case and reads the best depth at each
count. The search draws its moves from one seeded stream, so its best after n
moves is the result of a search of n moves. The baseline is the same devices
and finger counts in netlist order, each its own group, so it moves with the
finger counts of the best placement. The CPU time is that of the search in a
run of six searches at once on 8 cores, made as
``python -m nodal_slice.search_study --jobs 6`` on commit 4a39a6b.

.. list-table::
   :header-rows: 1

   * - cell or case
     - 200 moves (um)
     - 1,000 moves (um)
     - 5,000 moves (um)
     - 20,000 moves (um)
     - ratio at 1,000
     - CPU s at 1,000
   * - fsinv_x4
     - 17.435
     - 17.295
     - 17.295
     - 17.295
     - 63.1 %
     - 19.5
   * - n_drain_rail, p_drain_rail, source_rail, p_source_tap
     - 6.795
     - 6.795
     - 6.795
     - 6.795
     - 100.0 %
     - 0.9 to 1.3
   * - n_drain_rail_band2
     - 17.66
     - 17.66
     - 17.66
     - 17.66
     - 100.0 %
     - 7.6
   * - p_drain_rail_band2, source_rail_band2
     - 17.62
     - 17.62
     - 17.62
     - 17.62
     - 100.0 %
     - 2.3 to 2.8
   * - two_band
     - 13.825
     - 13.825
     - 13.825
     - 13.825
     - 70.0 %
     - 14.8
   * - latch_core
     - 10.235
     - 10.235
     - 9.215
     - 9.215
     - 75.1 %
     - 14.5
   * - mux_core
     - 9.455
     - 8.11
     - 8.11
     - 8.11
     - 65.8 %
     - 12.8

An earlier run at 200, 300, 400, 500, 600, 800, 1,000, 1,500 and 2,000 moves
(fsinv_x4 and two_band, on the tree of commit 0097ad9 with router changes
that leave every result as it was) found fsinv_x4 at 17.435 um up to
400 moves, 17.385 um at 500 and 17.295 um from 600 on. A run of the two cores
at 200, 500, 1,000, 2,000, 5,000 and 20,000 moves (commit 5159cf6 with the
cores' netlists) found latch_core at 9.215 um from 2,000 moves on, and
mux_core at 8.11 um from 1,000 on. The small inverters and the band-2 cases
hold their depth from the start, because their netlist order is already the
best.

The chosen count
----------------

The placer makes 1,000 moves (``MOVES`` in ``nodal_slice/build.py``). At
1,000 moves fsinv_x4, mux_core and every other case reach the depth of a
20,000-move search. Only latch_core gains more, 1.02 um (10 %) at 2,000
moves. Doubling the count would double the layout stage. At 1,000 moves the
thirteen planned cells at about 12 s each and the eleven cases (45 s in all)
take about 100 s on 2 cores when the build runs one process a core, which fits
the architecture's 2 minutes. At 2,000 moves they would take about 200 s.
fsinv_x4 at 17.295 um is 0.285 um shallower than the 17.58 um of the
200-move placer of commit 52ce9ae. Every case reaches the 85 % target at
1,000 moves, and latch_core and mux_core reach it at every count.

What this study does not cover
------------------------------

- The search stays a hill climb. No annealing or restart was tried, so a
  deeper slice that needs an uphill move is out of its reach.
- latch_core would gain 1.02 um from 2,000 moves, which the chosen count
  gives up.
- The fsinv_x4 build of 12.1 s misses the 10 s target (``signoff/pending``,
  ``plan:figure:layout_time``).
