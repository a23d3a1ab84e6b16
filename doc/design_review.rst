Design review table
===================

This table follows every finding of the review of the first plan (R1 to R11, m1 to m10), every case of the second review of the plan (S1 to S5), every finding of the review of the plan's changes at the first landing (C1 to C5) and findings D2, D3 and D5 of the review of the plan's changes at the second review to the test or run that covers it. The C and D findings are in Design review of the first plan, in the sections "Review of the plan's changes at the first landing" and "Review of the plan's changes at the second review". D1 and D4 are fixed in the work items that build their parts. Those parts are not built yet, so the findings have no row here. Where the part is not built yet, the row names the pending row that stands for it in ``signoff/pending``. Figures name the run that made them. The schematic runs were made with ``benches/plain.py`` on ``cells/fsinv_x4.spice``, with no layout parasitics. They are described in the studies listed under each row.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - MN1 pulled the base to VSS while the emitter was still high, so reverse VBE passed BVEBO (1.0 V) on every falling edge.
     - serious
     - MN1 runs from X to Y, so the base discharges into the emitter. MPS is wide (32 um).
     - Peak reverse VBE is 0.072 V at worst (stress.sp, ss 3.6 V 125 C), and 0.895 V at worst in a 0.5 ns supply collapse, dip or power-up (clamp.sp, ss 3.6 V 125 C), both under 1.0 V. After extraction the signoff rows ``stress_vbe_reverse`` and ``stress_vbe_reverse_3v6`` pass with 0.067 V at worst (stress_index.sp, ss 3.6 V 125 C), and in a 0.1 ns supply step, with the clamps, ``fast_step_vbe_reverse`` and ``fast_step_vbe_reverse_3v6`` pass with 0.956 V at worst (fast_step.sp, ss 3.6 V -40 C); signoff run of ``signoff/nodal-slice.toml`` on the 17.66 um layout.
   * - R2
     - The base is driven, not shunted, while VCE is near the supply at the start of every rising edge, past BVCEO (1.4 V).
     - serious, unmet
     - None is possible by sizing. The limit stays binding and every flagged edge is listed as unmet with its peak VCE, collector current and duration.
     - Unmet. After extraction every rising edge of every index copy is flagged at tt, ss, ff and 3.6 V (-40 C and 125 C): peak unshunted VCE 3.46 V to 4.14 V, 0.25 ns to 0.49 ns an edge, up to 4.69 mA in the window, base current down to -0.61 mA. Falling edges of three to six of the six copies are flagged too (up to 3.36 V and 0.85 mA). Each flagged edge is listed in the unshunted rise study (stress_index.sp, signoff run at tt, ss and 3.6 V, ``nodal_slice.simulate.bench`` at ff). The signoff run of ``signoff/nodal-slice.toml`` now holds ff as a corner: on the 17.66 um layout with the clamps the peak unshunted VCE is 3.46 V (ss) to 4.14 V (ff, 3.6 V, 125 C), and the least base current -0.61 mA (ff, 3.6 V, 125 C). The rows ``stress_vce_unshunted`` and ``stress_vce_unshunted_3v6`` fail and stand in ``signoff/pending`` with their values.
   * - R3
     - Collector current two to four times ICMAX, and not recorded.
     - serious
     - k = 5 npn13G2 at Nx = 2 (4 in the first sizing), with MP1 and a base capacitance sized so that each device stays under 7 mA into the largest Liberty load.
     - Peak IC per device is 5.08 mA at worst against 7 mA (stress.sp, ff 3.6 V 125 C, smallest and largest slew); it passes the 6 mA model-validity flag too. After extraction the signoff rows ``stress_ic_nx`` and ``stress_ic_nx_3v6`` pass at tt, ss and ff with 2.33 mA per Nx unit at worst (stress_index.sp, ff 3.6 V 125 C, signoff run of ``signoff/nodal-slice.toml`` on the 17.66 um layout). In a 0.1 ns supply step the rows ``fast_step_ic_nx`` and ``fast_step_ic_nx_3v6`` pass with 3.13 mA per Nx unit at worst (fast_step.sp, ff 3.6 V -40 C). With the five-follower sizing of the sizing study the rows pass with 2.90 mA (stress_index.sp, ff 3.6 V 125 C) and 3.27 mA (fast_step.sp, ff 3.6 V -40 C) per Nx unit at worst on the 17.295 um layout (signoff run of ``signoff/nodal-slice.toml`` on commit da2d99c).
   * - R4
     - Shunted judged by gate overdrive alone passes crowbar states.
     - serious
     - The stress record uses the plan's definition: VBE below the model's turn-on voltage and a conducting chain.
     - ``tests/test_stress.py``: the crowbar stage with VBE just above turn-on, VCE 1.41 V and the chain through IOVSS conducting is flagged; just below turn-on it counts as shunted; a chain at 0.29 V of overdrive does not shunt and one at 0.31 V does.
   * - R5
     - Stress and minimum supply only at the least-stressed corners.
     - serious
     - Stress runs add 3.6 V at -40 C and 125 C, and mos_ff with hbt_bcs (second review, case 2).
     - The sizing runs of the specification. The signoff stress rows run at tt, ss and ff and at 3.6 V at -40 C and 125 C on each (stress_index.sp, signoff run of ``signoff/nodal-slice.toml``). The minimum-supply row stands as ``plan:study:minsupply``.
   * - R6
     - An output pin under c2p would put 3.3 V on thin-oxide gates.
     - serious
     - Signal pins sit at the core-side edge only, and no slice net reaches the pad-side edge.
     - ``tests/test_pad_abutment.py`` follows the c2p net of sg13g2_IOPadOut30mA through Metal1 to Metal3 into the abutted fsinv_x4. It passes, and a planted wire at the edge is caught.
   * - R7
     - Half-spacing keep-backs fail rules between layers, and against the filler's NWell.
     - serious
     - Keep-backs come from every pair of the spacing table, from the filler's NWell overhang read from the sg13g2_io GDS, and from NW.b1 against io wells.
     - ``tests/test_template.py``. A strip of fsinv_x4, fsinv_x4 turned over and fsinv_x4 beside sg13g2_IOPadOut30mA and sg13g2_Filler200 was run once through the kit's DRC during development and showed only the kit pad's own metal1_pin_Offgrid markers. The strip cell itself stands as ``plan:cell:strip_all``.
   * - R8
     - The shunt-tied-to-VSS fault would not be caught by the 50 % rise delay.
     - serious
     - MPS is sized for the full-swing tail, and the fault targets the rise-to-90 % row.
     - On the schematic, tying the shunt gate to IOVSS moves the rise to 90 % at the reference load by only 12 % (0.834 ns to 0.937 ns at tt, rise90.sp). After extraction it moves it from 0.865 ns to 0.979 ns at tt, past the 0.87 ns limit, so the planted fault ``shunt_vss`` is caught by the row ``t_rise90_tt`` (signoff run of ``signoff/nodal-slice.toml`` on the 17.66 um layout; on the 14.94 um layout it was 0.825 ns to 0.938 ns against 0.91 ns). The five-follower sizing rose in 0.624 ns at tt on the 17.58 um layout, and the guard was set again to 0.65 ns. On the 17.295 um layout it rises in 0.639 ns, and the fault gives 0.723 ns and is caught by ``t_rise90_tt`` (faults check of the signoff run of ``signoff/nodal-slice.toml`` on commit da2d99c).
   * - R9
     - Characterisation and sign-off overran 60 minutes on 2 cores.
     - serious
     - Smaller tables, budgets kept by run count.
     - Unmet, ``plan:study:budget``. ``doc/budget.rst`` counts the runs of the thirteen planned cells and projects every CI stage. The simulation cost study (MOS fingers as one device, 50 ps steps with trtol 1) cut a characterisation run from 4.1 s to 0.78 s of CPU and the bench runs of fsinv_x4 from about 1,580 s to 241 s, so characterisation and the benches project to 52 min. With the sign-off's own checks and the other stages the plan projects to 152 min on 2 cores against 60 min (``.ci/run`` of commit 5d8f3eb), the largest part being the arcs check at 64 min. ``tools/budget.py`` prints the projection at the end of every ``make check``.
   * - R10
     - The full-swing tail and minimum supply had no time budget.
     - serious
     - The specification states the maximum toggle rate. MP1 and MPS are sized so that the tail fits the half period at ss.
     - Swing at ss with the largest load is 19.2 mV for VDD - VOH and 0.005 mV for VOL against 33 mV, with the largest slew (swing.sp, ss). A hand calculation of MP1 (471 ohm) and MPS (269 ohm) puts the tail from 0.7 V to 33 mV at 2.28 ns of the 5 ns half period (studies/ron.sp). After extraction the signoff rows ``voh_short`` and ``vol_short`` pass with 10.01 mV and 0.087 mV at ss on the 17.295 um layout (swing.sp, signoff run of ``signoff/nodal-slice.toml`` on commit da2d99c). The minimum-supply row stands as ``plan:study:minsupply``.
   * - R11
     - The area target could be met or missed by bookkeeping.
     - serious
     - The baseline is the synthesised cell's own devices and finger counts in netlist order, each its own group, through the same packer and router.
     - ``nodal_slice.build`` prints both depths: fsinv_x4 was 14.94 um deep against a baseline of 18.825 um (79.4 %) in the first sizing, and is 17.295 um against 27.39 um (63.1 %) with the 1,000-move placer (``make`` on commit 47c2021). The router cases latch_core and mux_core, an 18-device latch core and a 12-device mux core written by the project, reach 75.1 % and 65.8 % (``make cases`` on the same tree). ``plan:study:area`` stands until four central cells exist.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix, or the reason for none
     - covered by
   * - m1
     - A clamp with room for three contacts stays LVS clean with one removed.
     - The clamp is four npn13G2 base-collector junctions (QD1 to QD4, Nx = 1), each with one collector contact; the 0.1 ns supply step needs them (clamp study).
     - The planted fault ``clamp_contact`` removes that contact and must fail lvs (signoff run of ``signoff/nodal-slice.toml``).
   * - m2
     - An edited rule that moves only geometry under OBS changes no committed view.
     - The LEF writes every metal shape as OBS, shape for shape.
     - ``plan:fault:rule_edit``. ``tests/test_template.py`` shows one grid step of Mn.e moving the rails.
   * - m3
     - The swing row named no half period or load.
     - The row uses the largest Liberty load at ss and the stated half period.
     - The signoff rows ``voh_short`` and ``vol_short`` (swing.sp).
   * - m4
     - The 10 to 90 % rise is set by the MPS tail, so slew tables bend sharply.
     - Table points at the bend, and the datasheet says where the tail starts.
     - The tables of the extracted fsinv_x4 show no sharp bend at their points, so no points were added. Its rise slew grows smoothly with load, from 0.338 ns to 0.982 ns at tt and from 0.520 ns to 1.43 ns at ss (rise_transition of the Liberty that ``make characterise`` wrote on commit 47c2021 from the 17.295 um layout), and the arcs check of the signoff run on commit da2d99c reports no bend item. The datasheet stands as ``plan:view:datasheet``.
   * - m5
     - A ring started by a supply ramp held three wavefronts.
     - The bench starts one wavefront and counts it.
     - ``plan:study:ring19``.
   * - m6
     - Output undershoot lifted VCE above VDD.
     - VCE comes from simulation.
     - The stress record reads VCE from the waveform of every run (``nodal_slice/simulate/stress.py``). After extraction the undershoot of Y that a 0.02 ns input causes into 10 fF lifts VCE to 4.01 V while the base is shunted, past BVCBO 3.8 V, so the signoff row ``stress_vce_shunted_3v6`` fails and stands in ``signoff/pending`` (stress_index.sp, ff 3.6 V 125 C, signoff run of ``signoff/nodal-slice.toml`` on commit da2d99c, 17.295 um layout).
   * - m7
     - npnG2.d, npnG2.d1 and npnG2.e are only in the deck text.
     - The rule table reads the deck text too, and a missing rule stops the build.
     - ``tests/test_rules.py``.
   * - m8
     - Without the consensus term, clkmux2_fs gives a runt when S changes with A0 = A1 = 1.
     - The term goes into the netlist.
     - ``plan:cell:clkmux2_fs``, ``plan:study:muxselect``.
   * - m9
     - Via landings across neighbouring tracks broke M1.b and Mn.b, and a stacked landing broke Mn.d.
     - Landings run along the track. A stacked Via1 and Via2 sits on a Metal2 pad of Mn.d area laid along x. Every terminal strap is long enough for two router columns.
     - ``tests/test_place_route.py`` routes a two-band case and checks Metal1, Metal2 and Via1 spacing between nets, with vias on neighbouring tracks.
   * - m10
     - After the R1 fix the clamp diode had no job in a 0.5 ns supply collapse.
     - Confirmed for 0.5 ns events: with or without a 0.3 um clamp, reverse VBE differs by 0.018 V at most (clamp.sp). A 0.1 ns step does need one: no hv nmos clamp of up to 128 um held it, and four npn13G2 base-collector clamps with the base capacitance leaning to IOVSS did, in schematic runs at every stress condition (clamp study).
     - ``benches/clamp.sp``, ``doc/studies/clamp.rst``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix, or the reason for none
     - covered by
   * - S1
     - Setup and hold judged at the 50 % crossing let late or runt clock pulses count as good.
     - A search step passes only if the delay is within 10 % of its settled value and the pulse reaches full swing, or a blocked output stays within 10 % of its rail. The passing end of the bracket is published.
     - Not built yet: ``plan:study:constraint_search``.
   * - S2
     - The peak collector current row ran at the largest slew only and never on fast devices.
     - Stress runs at the smallest and the largest Liberty slew with the largest load, at mos_ff with hbt_bcs as well, and k and MP1 sized from the worst.
     - Held for the plan. stress.sp runs the smallest (0.02 ns) and largest (0.75 ns) slews at tt, ss and ff, each at 3.6 V, -40 C and 125 C, and k and MP1 are sized from the worst, which is ff at 125 C (5.08 mA). The worst case is hot, not the -40 C that the plan names. The signoff stress rows run stress_index.sp, with both slews and three loads, at tt, ss and ff (mos_ff with hbt_bcs) and at 3.6 V at -40 C and 125 C on each.
   * - S3
     - clkmux2l_fs did not say when its select latch opens.
     - Two select latches, each open while its own clock is low and enabled only after the other is off. The bench changes S across all phases of unequal A0 and A1.
     - Not built yet: ``plan:cell:clkmux2l_fs``, ``plan:study:muxselect``.
   * - S4
     - Rails sized for one slice, with Metal3 and Via2 left out of the current check.
     - Held for the plan. At most 4 slices between feeds, fed at both ends. Each Metal3 rail is sized for the larger of the mean current and a 144 mV peak drop with every slice drawing its 20.2 mA peak at once (3.11 um), and each slice joins each rail through at least 12 Via2.
     - ``doc/studies/supply.rst`` (supply.sp, ff 3.6 V). ``nodal_slice/supply.py`` sizes the rails from ``cells/supply.toml``. The router sizes each slice's own Via2 to each rail from that slice's mean and peak rail current, and its Metal1, Metal2, Via1 and MOS straps from the mean current of each terminal (``doc/studies/wire_current.rst``): fsinv_x4 with its clamps needs 13 Via2 to IOVDD (22.88 mA peak) and 7 to IOVSS (10.94 mA). Its IOVDD peak now passes the 20.2 mA that sized the Metal3 rails, listed as ``plan:figure:rail_peak``.
   * - S5
     - With a slow input, the feedback shunt could hold Y near mid-rail.
     - Holds within the max_transition of pin A (one crossing up to 2.5 ns). Much slower input edges fail, with three crossings and Y near mid-rail. No input buffer, so A must meet max_transition.
     - ``benches/monotonic.sp``. Exactly one crossing at every load with a 0.75 ns and a 2.5 ns slew, at tt and ss and at 3.6 V at -40 C and 125 C on tt, ss and ff. The signoff rows ``crossings_rise_min``, ``crossings_rise_max``, ``crossings_fall_min`` and ``crossings_fall_max`` pass at tt, ss and ff after extraction (signoff run of ``signoff/nodal-slice.toml``).

Changes at the first landing
----------------------------

These findings came after fsinv_x4 landed, when the plan added the clamp for a 0.1 ns supply step, stress runs over the Liberty index, the base current through a 0 V source and the strip between sg13g2_io fillers. The review does not grade them. Each is listed as serious here, because each would break or hide a limit of the specification or a sign-off check.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - C1
     - A 0.1 ns power-up at ff, 3.6 V and -40 C drove each npn13G2 past ICMAX, because MCXP lifted the base with IOVDD. A clamp across base and emitter cannot help, because it is off while X is above Y.
     - serious
     - The fast-step rows record the peak collector current per Nx unit beside reverse VBE at every stress condition. Less of the base capacitance sits on IOVDD than on IOVSS (MCXP 9 um against MCXN 21 um in the five-follower sizing), which limits the base edge in a power-up without tying X to a rail.
     - The signoff rows ``fast_step_ic_nx`` and ``fast_step_ic_nx_3v6`` (fast_step.sp at tt and ss, and at 3.6 V at -40 C and 125 C on tt, ss and ff) pass after extraction. Their worst values are given under R3. ``tests/test_stress.py::test_collector_current_limit_per_nx_unit`` shows that the stress record flags a current just over 7 mA at Nx = 2 and passes one just under. The schematic runs that chose the split are in ``doc/studies/clamp.rst``.
   * - C2
     - The IOVSS rail starts 0.24 um from the pad-side edge, which is Mn.e against the c2p metal that reaches the pad's core-side edge. One grid step of template error would break the kit's DRC at every pad, and the pad-abutment test follows nets only. The pad cell cannot stand in a signed-off strip, because it carries its own metal1_pin_Offgrid markers.
     - serious
     - Fillers also stand against the pad-side edge of every slice in strip_all. A template test reads the c2p shapes from the kit's GDS and the rule from the rule table, with a case one grid step short that must fail.
     - Not built yet. The strip's pad-side test does not exist, and ``plan:cell:strip_all`` stands for it. The template test with the c2p shapes does not exist either. ``tests/test_template.py::test_rails_are_spaced_as_wide_lines`` checks only that the IOVSS rail starts at least Mn.e from the pad-side edge, from the rule table alone.
   * - C3
     - The worst collector current, the fast-step current and the least base current are at mos_ff with hbt_bcs, which the tt and ss corners cannot select. A stage over ICMAX at ff could pass the row at tt.
     - serious
     - A corner ff (mos_ff, hbt_bcs, 3.6 V, -40 C) with its own Liberty, on which the stress rows run at 3.6 V at -40 C and 125 C. The corner is locked in the specification.
     - The corner ff of the locked ``signoff/nodal-slice.limits.toml``, with ``lib/nodal_slice_ff_3p6V_m40C.lib`` as its Liberty in ``signoff/nodal-slice.toml``. The stress_index and fast_step rows at 3.6 V run at -40 C and 125 C on tt, ss and ff in the signoff run of ``signoff/nodal-slice.toml``, and their worst values are given under R2 and R3. ``tests/test_characterise.py::test_library_file_names`` names the ff Liberty from the corner of the limits file.
   * - C4
     - The base current could not be measured inside a signed-off bench as first planned. A 0 V source in the cell's netlist fails lvs as an ideal element, a deck cannot reach the cell's inner leads because ``signoff`` supplies the cell, and the followers share X.
     - serious
     - The stress benches run as ``command`` benches. ``nodal_slice.simulate.bench`` copies the netlist that ``signoff`` hands over and gives every npn13G2 its own collector, base and emitter node, each joined to its net through a 0 V source.
     - ``stress_index`` and ``fast_step`` are ``command`` benches in ``signoff/nodal-slice.toml``. ``tests/test_stress.py::test_instrument_changes_only_the_npn_lines`` shows that the rewrite of fsinv_x4 changes no other line. ``tests/test_stress.py::test_instrumented_cell_behaves_as_the_original`` runs fsinv_x4 plain and rewritten at tt, and checks that Y stays within 1 mV and that the five base currents add up to the current of one 0 V source in the shared base lead within 2 %. ``tests/test_bench.py::test_signoff_run_prints_deck_and_stress_figures`` runs the bench as ``signoff`` would, and ``tests/test_bench.py::test_lead_off_its_net_fails_the_run`` fails a run whose probe lead is off its net.
   * - C5
     - Stress copies per condition rose from 2 to 6, and the fast-step row added runs for every cell, with a second whole sign-off run and strip_all on top. None of these additions had a budget.
     - serious
     - Each addition gets a row with its run count and measured cost in the run budget, and room is made without dropping a condition or index corner. Every copy of a condition runs in one deck (six in stress_index.sp, ten in fast_step.sp).
     - ``doc/budget.rst`` gives stress_index and fast_step their runs and CPU time a run, and the cases signoff run its wall time (``.ci/run`` of commit 5d8f3eb). ``tools/budget.py`` projects both benches only for the cells with the npn13G2 stage (``tests/test_budget.py::test_projection_by_hand``). strip_all is not built yet and has no row. The budget of the plan as a whole is unmet (see R9), ``plan:study:budget``.

Changes at the second review
----------------------------

This finding came after fsinv_x4 was characterised, when the plan made the placer judge moves by an estimate and route only the finalists. The review does not grade it. It is listed as minor here, because it sets how many moves a build can afford and breaks no limit of the specification or sign-off check.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - D2
     - Currents from a vector sequence under-size the output wiring. A latch sequence with two Q edges in eight 6 ns vectors gives a mean of 0.15 mA on Q, where the stated toggle rate drives 0.74 mA, and a C x V x f check at the sequence's own rate passes anyway.
     - serious
     - ``nodal_slice.simulate.wire_current`` runs a cell's ``vectors`` sequence three times and takes each terminal's charge over the last pass, divided by the output edges in it and scaled to two edges every 10 ns. The third pass must agree with the second within 1 % or 1 nA, with the same edge count.
     - ``tests/test_sequence.py::test_scaled_mean_of_a_latch_sequence`` gives 0.7258 mA for two Q edges of 1.008 pF at 3.6 V in eight 6 ns vectors, where the mean over the sequence would be 0.1512 mA. The 14-vector sequence of latch_core gives 0.7287 mA on Q against 2 x 1.008 pF x 3.6 V x 100 MHz = 0.7258 mA by hand (108 runs, commit 50af3b5, ``doc/studies/wire_current.rst``), and the router widens the Q trunk to 0.74 um.
   * - D3
     - A cheap estimate does not make a cheap move. The estimate still needs the packed placement, whose cost grows with the square of a family's size, because ``split_group`` repacks a growing chunk for every member. A build of a few seconds would then afford few moves, and annealing on estimates would never route an uphill move.
     - minor
     - Each group's packing is cached, the estimate is taken from the router's own depth before it fills any column, the hill climb is kept, and the move count is set from the measured cost of a move.
     - ``tests/test_search.py::test_estimate_never_exceeds_routed_depth`` estimates and routes 200 placements of fsinv_x4 and of every router case, each routed from scratch on a second copy, and finds no estimate above its routed depth. ``tests/test_search.py::test_estimate_keeps_the_search`` runs fsinv_x4 and two_band at 200 moves with and without the estimate and finds the same placements in the same order and the same result. A move of fsinv_x4 takes 7.3 ms and its build 12.1 s at 1,000 moves on one core (``nodal_slice.layout_speed`` on commit 4a39a6b, now ``tools/layout_speed.py``, placer search study). The build misses its 10 s target, ``plan:figure:layout_time``.
   * - D5
     - The budget does not close. Recomputed for thirteen cells on 2 cores, the plan takes about 96 min against 57, with characterisation 5,031 runs at 0.33 s and the arcs check 55 items at 33 s.
     - serious
     - The characteriser runs the five loads of a slew in one ngspice process, and each edge's window follows its load. The batches share the model reading, and the windows cut the quiet tail of the small loads. The arcs cost of one constraint is to be measured before the latch's Liberty, with the work item that builds dlhq_fs.
     - ``benches/studies/batch_saving.py`` measures the characterisation of fsinv_x4 under each setting: the batches with load windows take a median 51 % of the CPU time of single runs with 8 ns windows over five runs, and batching alone moves no Liberty figure (``doc/budget.rst``). ``.ci/run`` of commit 2e6e58a on 2 cores measured 0.15 s of CPU a table point and projected the plan at 48 min against 60 min (arcs 21.7 min, bench runs 8.6 min, characterisation 6.3 min). The finding stays unmet in ``plan:study:budget`` until a run at the earlier machine speed confirms the projection and the arcs cost of a constraint is measured.

Changes from the plan
---------------------

Two changes to the fsinv_x4 stage came out of the sizing study (``doc/studies/sizing.rst``).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - change
     - reason
     - covered by
   * - A gate capacitance on the base X, split between MCXN (to IOVSS) and MCXP (to IOVDD)
     - With the plan's devices alone, a MP1 weak enough to keep each npn13G2 under 7 mA leaves the output 969 mV short at ss, and a MP1 strong enough for the tail drives 21 mA per device. Tying the whole capacitance to one rail gave 1.02 V to 1.08 V of reverse VBE in a 0.5 ns supply step.
     - stress.sp, swing.sp and clamp.sp at every condition of the specification. The split is now 21 um to IOVSS and 9 um to IOVDD (MCXN and MCXP of the five-follower sizing), so that a 0.1 ns power-up stays under ICMAX; the fast_step rows hold it after extraction.
   * - The clamp diode is four npn13G2 base-collector junctions, not a CMOS diode
     - A diode-connected hv nmos must pass its threshold, raised by body effect, and carry milliamperes with little overdrive: 128 um held reverse VBE only with the rise to 90 % past its guard (clamp study).
     - clamp.sp in the clamp study, and the fast_step rows of ``signoff/nodal-slice.toml``. The clamps run outside the model card's stated VBE and VCE range while they conduct.

