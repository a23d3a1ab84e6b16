# nodal-slice

nodal-slice is a layout synthesiser for IHP SG13G2. You give it the transistor netlist of a 3.3 V cell, and it draws that cell as a slice one sg13g2_io pad wide (80 um) and as shallow as it can. The slices are output-retiming latches, clock gates and clock multiplexers that sit on the core side of the pad ring, one under each pad. Each slice ends in a full-swing BiCMOS driver: an npn13G2 emitter follower pulls up, an sg13_hv_nmos pulls down, and a feedback inverter switches the base-emitter shunt.

The synthesiser draws every device with its own gdstk primitives, places them in bands with a fixed seed and a fixed count of moves, and wires them with its own channel router on Metal1 and Metal2. Supplies enter on Metal3 rails (IOVDD and IOVSS) at fixed distances from the pad-side edge, and signal pins sit on Metal2 at the core-side edge.

## Getting started

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 or newer, KLayout, ngspice, Magic, Netgen and the `signoff` command on the PATH. `signoff` is the project's sign-off tool: it runs the kit's DRC, LVS through Magic and Netgen, extraction, the LEF and originality checks and the logic simulation, and it decides the verdict.

Build the library (GDS, LEF, Verilog and the template table under `build/`):

    make

Run the unit tests, the extraction, the characterisation, the whole sign-off of the library and of the router cases, then print the open items and the run budget:

    make check

Both commands set up the Python environment in `build/venv` on first use. The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

After a change that moves a view, run `make views` and commit `lef/`, `lib/`, `verilog/` and `doc/template_values.rst`. Sign-off compares the committed views with the ones just built. `make views` copies only the cells of `cells/cells.toml` and removes the committed LEF and Verilog of any cell no longer listed.

## Adding a cell

A cell touches these files:

| file | holds |
|---|---|
| `cells/CELL.spice` | the netlist, one `.subckt CELL` whose ports are the cell's pins and the rails IOVDD and IOVSS |
| `cells/cells.toml` | an entry `[CELL]` with `inputs`, `outputs` and `function`, which name exactly the ports other than the rails |
| `cells/CELL.currents.toml` | the terminal currents that size the wires, written by `python -m nodal_slice.simulate.wire_current CELL` |
| `signoff/nodal-slice.toml` | the cell in `[library] cells`, and its benches and spec rows |
| `lef/CELL.lef`, `verilog/CELL.v`, `lib/*.lib` | the committed views, written by `make cell-views` |
| `signoff/pending` | a row for each figure the cell does not meet yet |

You write the netlist, its entry and its place in the sign-off list by hand. One command writes the currents file, and one more writes the views:

1. Write the netlist `cells/CELL.spice`.
2. Add the entry `[CELL]` to `cells/cells.toml`.
3. Add the cell to `[library] cells` in `signoff/nodal-slice.toml`.
4. Write the currents file (on a fresh clone, `make build/venv/ready` sets up the Python environment first):

       build/venv/bin/python -m nodal_slice.simulate.wire_current --jobs 3 CELL

5. Lay out, extract and characterise every cell, and write the views:

       make cell-views

6. Commit the netlist, the entry, the currents file, `lef/`, `lib/`, `verilog/` and `doc/template_values.rst`.

`make cell-views` runs the layout without Verilog models (`nodal_slice.build --layout-only`), then `signoff extract signoff/nodal-slice.toml`, the characterisation at tt, ss and ff, and finally `make views`. The layout must come first without the models, because a model takes its delays from the cell's Liberty, which is made from the extraction of that layout. `JOBS=n` limits the parallel ngspice runs, as for `make characterise`. A plain `make` stops on a cell that has no Liberty yet, names the cell and tells you to run `make cell-views`.

The unit tests follow these steps for a pure CMOS hv inverter in a clone of HEAD (`tests/test_readme_cell.py`, marked `readme`). The test's run at commit 6c33046 took 79 s on 2 cores (`taskset -c 0,1`), of which 39 s went to the currents file and 39 s to `make cell-views`.

Write the netlist as the kit writes its own: `sg13_hv_nmos` and `sg13_hv_pmos` with `w`, `l`, `ng` and `m`, and `npn13G2` with `Nx`. The reader also takes `ad`, `as`, `pd` and `ps`, and ignores them, because the layout sets the diffusions. Comments follow ngspice: a `;` or `//` starts one anywhere, and a `$` only after a space, tab or comma, so a net such as `Z$1` keeps its name.

A `.subckt` may call another `.subckt` of the same file, such as an inverter written once and used twice. The reader flattens the call for the layout and for the wire currents. Each device inside is renamed `X<call>_<device>` (a device `XMN` inside the call `XI1` becomes `XI1_XMN`), and each inner net other than the ports, ground and `.global` nets is prefixed in the same way. A parameter of the called `.subckt` is used as a plain reference (`w={wn}`) and takes the call's value or the default of the `.subckt` line. An `m` on the call multiplies the `m` of every device inside. An expression such as `{2*wn}`, a call of a model that the file does not define and a recursive call are refused with the line that holds them. The currents file names the terminals by the flattened names, as the layout does.

A cell without an npn13G2, such as a pure CMOS inverter, is characterised without stress probes and without the stress reference run, so it has no stress record. The characteriser names it in its report.

Before it writes anything, the build checks that every netlist in `cells/` has an entry and the reverse, that each entry's pins are exactly its subcircuit's ports other than the rails, that every cell has the ports IOVDD and IOVSS, and that the cells of `signoff/nodal-slice.toml` (or the file given with `--config`) are those of `cells.toml`. It stops on the first disagreement and names the file, the cell and the port. Each cell's GDS, LEF, Verilog and report are written under a `.part` name and moved into place only when all of them are written, so a cell that fails leaves none of its files in `build/`. The GDS carries a fixed timestamp, so two builds of the same sources are equal byte for byte.

## Placement

The placer groups the devices into an NMOS and npn13G2 family and a PMOS family, packs each family left to right above its tie strip, and breaks a family into groups wherever the next device would cross the slice's side keep-backs. It then improves the finger counts and the order by a hill climb: each move changes one device's finger count or swaps two devices, and a move is kept when the slice gets no deeper. The seed (1) and the count of moves (`MOVES` in `nodal_slice/build.py`) are fixed, so two builds of the same sources give the same slice.

A move is judged first by an estimate, the depth that the router fixes once it has stacked the bands and their channels and before it fills any column. The router never draws past that depth, so a move whose estimate is deeper than the best slice so far cannot be kept and is never routed. Only the others are routed in full, and the router runs once for each order and set of finger counts. Packed groups are kept for the whole search, so a move repacks only the groups it changed. Each report in `build/reports/CELL.place.txt` gives the count of moves, of routed candidates and of routing failures, and the depth against the netlist-order baseline.

To time the layout of every cell and router case on one core, with the cost of one move:

    build/venv/bin/python tools/layout_speed.py

To see the depth that a longer search buys, run the search study (`doc/studies/search.rst`):

    build/venv/bin/python tools/search_study.py --jobs 4

## Characterisation

The characteriser writes the Liberty of every cell at the three sign-off corners, from ngspice runs on `build/extracted/CELL.spice`. That is the netlist that `signoff extract` writes and that `signoff` simulates again in its arcs check. `make check` runs it after the extraction. To run it alone, build and extract first:

    make
    signoff extract signoff/nodal-slice.toml
    build/venv/bin/python -m nodal_slice.characterise --jobs 3
    make views

The corners are tt and ss of the specification and ff, the fast stress corner, where the peak collector current and the least base current of the npn13G2 lie. `signoff/nodal-slice.toml` names all three, so the spec rows run at ff too; there the stress rows run at 3.6 V, -40 C and 125 C, the first of which is ff's own condition. `--jobs` sets how many ngspice runs go at once (one thread each, default: every core), and `make JOBS=3 check` passes it on. `--corners ff` limits the run to some corners. Cell names after the options limit the run to those cells, and the libraries then hold only them.

Each ngspice run covers one slew of the 5 x 5 table of input slew and load from the specification, and runs its five loads one after another in one process, so the kit's models are read once a batch. The loads change between transients by `alter`, with no `reset`, which would undo them. Each transient gives both edges: the input falls at 0.2 ns and rises one window later, and the window grows with the load (3.5 ns plus 4.5 ns a pF). The output must settle within 1 mV of its rail over the last 0.5 ns of each window, or the run fails. Each batch also solves the operating point of every input state first. The run folders, with their deck, log, a figures file and the npn13G2 stress record of each load, are kept under `build/characterise/CORNER/`. The waveforms are deleted once they are measured. A cell without an npn13G2 runs with no stress probes and no reference run, so its folders hold no stress record, and the corner's `stress.json` covers only the cells that have one.

| output | holds |
|---|---|
| `build/lib/nodal_slice_tt_3p3V_25C.lib` | Liberty at tt (3.3 V, 25 C) |
| `build/lib/nodal_slice_ss_3p0V_125C.lib` | Liberty at ss (3.0 V, 125 C) |
| `build/lib/nodal_slice_ff_3p6V_m40C.lib` | Liberty at ff (fast MOS, best-case npn13G2, 3.6 V, -40 C) |
| `build/characterise/CORNER/stress.json` | worst of each stress figure over the corner's runs that have a stress record, with the run that gave it |

The figures in the Liberty are defined as follows:

| figure | definition |
|---|---|
| delay | input at 50 % to output at 50 % of the supply |
| slew | output from 10 % to 90 % of the supply |
| input slew | 10 % to 90 % time of a straight ramp |
| internal energy | energy from IOVDD over the edge, less the static power of the states before and after the input crossing, and on a rising output less the load's C VDD^2 |
| pin capacitance | charge into the pin over each edge divided by the swing, the largest over the runs (`rise_capacitance`, `fall_capacitance`); `capacitance` is the mean of the two |
| leakage | power from every source in each input state, with gmin at 1e-15 S |

Before it simulates, the characteriser writes each group of identical parallel MOS fingers of the extracted netlist as one device with `m` set to their count (`nodal_slice/reduce.py`). The fingers share their nets and parameters, so the circuit is the same. Every deck of the project is written by the deck builder (`nodal_slice/simulate/deck.py`), which holds only the kit libraries whose devices the netlist calls, and sets the solver, the integration method, trtol and the step limit of each kind of run in one table (`SETTINGS`). The characteriser's transient step is limited to 50 ps with trtol 1, so fast edges get short steps. `doc/studies/timestep.rst` gives how far each figure moved from a 2 ps run at the index corners (at most 2.0 ps of delay, 3.4 ps of slew and 0.9 % of energy). Over the whole table the batch saving study finds up to 4.1 ps of delay, 7.5 ps of slew and 0.9 % of energy (`doc/budget.rst`).

The Verilog models take their specify delays from the committed tt Liberty (cell_rise and cell_fall at 0.504 pF and 0.12 ns), so `make views` copies the Liberty first and then builds again. The build stops if that Liberty is missing.

The characteriser judges nothing. `signoff` checks the Liberty in its liberty and arcs checks, and the stress figures are for the stress rows.

The runs of `.ci/run` on commit 2e6e58a, held to 2 cores, took the following CPU time. The CPU time is the user and system time of the ngspice processes. Each corner counts five batches and one stress reference run. `benches/studies/batch_saving.py` gives what the batches and the windows save (`doc/budget.rst`).

| corner | ngspice runs | table points | CPU time |
|---|---|---|---|
| tt | 6 | 25 | 3.7 s |
| ss | 6 | 25 | 3.5 s |
| ff | 6 | 25 | 4.0 s |
| all three | 18 | 75 | 11.2 s |

## Running a bench

`signoff run` runs each bench of `signoff/nodal-slice.toml` through `nodal_slice.simulate.bench`. The runner adds the kit's models, the pgate load fixture and the extracted cell, with its parallel MOS fingers as one device each (as in the characteriser) and a 0 V source in every npn13G2 lead. The deck builder (`nodal_slice/simulate/deck.py`) writes the models and the solver options: KLU and trtol 1, and it refuses a deck that sets them itself or steps by more than 50 ps. `benches/fast_step.sp` alone solves with Sparse, which the builder's `SPARSE_BENCHES` sets, because KLU stopped its runs on the 17.295 um layout. The runner prints the deck's figures and those of the stress record, and writes the record as `stress.json` in the run folder. To run one bench yourself at a corner, supply and temperature, extract the cell first:

    signoff extract signoff/nodal-slice.toml
    build/venv/bin/python -m nodal_slice.simulate.bench benches/swing.sp --cell fsinv_x4 --corner ss --vdd 3.6 --temp 125

The run folder is `build/benches/swing/ss_3.6V_125C` unless you give `--folder`. `--cell` runs the extracted netlist `build/extracted/CELL.spice`, and `--netlist PATH` any other. The runner takes as the cell the one subcircuit of that netlist which the deck calls. `--layout-bound` runs every MOS at `pre_layout=1` (see the specification, section "Layout capacitance of the MOS").

The user guide page [Benches](doc/benches.rst) gives what each deck in `benches/` and `benches/studies/` measures, its conditions and the figures it prints.

## Stress record

Every ngspice run of the project writes a stress record for each npn13G2 of the cell: the characteriser's runs, the benches that `signoff` runs through `nodal_slice.simulate.bench`, and the studies run with `benches/plain.py` (on a cell that holds an npn13G2). `nodal_slice.simulate.stress` gives each npn13G2 its own collector, base and emitter node behind a 0 V source, so that its collector and base currents are measured at the device, and fails a run in which a lead node strays more than 1 mV from its net.

A base counts as shunted only while VBE is below the turn-on voltage of that corner (IC = 1 uA per Nx unit at VCE = 1 V) and a chain of channels with at least 0.3 V of gate overdrive joins base and emitter, directly or through other nets and the rails. A small reference run at the same corner, supply and temperature finds the turn-on voltage and the MOS thresholds against body bias.

| figure | meaning | limit (SG13G2 Process Specification, Bipolar Parameters) |
|---|---|---|
| `stress_vce_unshunted` | peak VCE while unshunted | 1.4 V (BVCEO) |
| `stress_vce_shunted` | peak VCE while shunted | 3.8 V (BVCBO) |
| `stress_vbe_reverse` | peak reverse VBE | 1.0 V (BVEBO) |
| `stress_ic_nx` | peak collector current per Nx unit | 3.5 mA (ICMAX) |
| `stress_ic` | peak collector current per device | reported |
| `stress_t_over_bvceo` | time unshunted with VCE above 1.4 V | reported |
| `stress_ib_at_peak`, `stress_ib_least` | base current at the unshunted VCE peak, and its least value in a flagged window | reported |

`stress.json` in the run folder holds every device and every flagged window. `build/venv/bin/python tools/stress_report.py` turns a set of records into the tables of `doc/studies/unshunted_rise.rst`.

## Wire currents

The router sizes each Metal1 and Metal2 wire and via inside a slice from the current it carries. `nodal_slice.simulate.wire_current` gives that current for every device terminal, signal port and rail of a cell. It runs the hand-written schematic netlist `cells/CELL.spice` (flattened, if it calls another `.subckt`), with a 0 V source in front of every terminal (MOS D, G, S and B, npn13G2 C, B, E and substrate) and one between each signal port and its drive or load. The collector, base and emitter of an npn13G2 are measured by the sources of the stress record, so that no lead has two sources in series.

The input toggles at the specification's toggle rate of 100 MHz, with both edges in every 10 ns period, and each output drives a capacitor. A run lasts three periods and the last one is measured. The run fails if any terminal's mean in the last period differs from the one before by more than 1 % (or 1 nA), or if a terminal node strays more than 1 mV from its net. Runs cover tt, ss and ff, each at 3.0, 3.3 and 3.6 V and at -40, 25 and 125 C, with the smallest and largest Liberty load (10 fF and 1.008 pF) and input slew (0.02 and 0.75 ns). A cell with more inputs toggles each input in its own runs, once for every state of the other inputs that lets the output follow it; an input that is not unate, such as a mux select, toggles in each such state, whatever its sense there. A sequential cell (`kind = "latch"`, `"clock_gate"` or any other kind than combinational) must give a vector sequence in its `cells.toml` entry, in the form of signoff's `vectors` key, and any cell that gives one runs it instead of the one-input toggles; a sequential cell without one stops the command with an error.

    vectors = ["? G=1", "D=1", "G=0"]    # each vector sets the inputs it names; all inputs start at 0
    step_ns = 6                          # time a vector (default 6 ns)

The inputs step through the vectors, each edge starting with its vector and taking the whole ramp of the input slew, and the sequence runs three times over. The first pass sets the stored state, which the operating point leaves undefined, and the third is measured against the second. Each terminal's charge in a pass (|i| integrated) is divided by the output edges in it, counted as crossings of half the supply, and the mean is that charge per edge at two edges in every 10 ns period. A terminal on an output net takes that output's edges, and every other terminal takes the least count of any output. Dividing by the sequence's own length instead would tie the figure to how long the sequence is: two Q edges of 1.008 pF at 3.6 V in eight 6 ns vectors average 0.15 mA over the sequence, where the output toggling at the rate draws 0.73 mA. The run fails if an output has no edge in the measured pass or a different count in the pass before, or if a terminal's mean from the two passes differs by more than 1 % (or 1 nA). A `?` before a vector is read and kept, but wire_current judges no logic level.

    build/venv/bin/python -m nodal_slice.simulate.wire_current --jobs 3

Cell names limit the run to those cells, `--netlists tests/cases/router` runs the router cases instead of `cells/`, and `--jobs` sets how many ngspice runs go at once (default 3, one thread each). The command prints each run as it ends, then the run count and the ngspice CPU time.

| figure | definition |
|---|---|
| mean | charge through the terminal in the measured period, both directions counted, divided by the period; with a vector sequence, the charge in the measured pass divided by its output edges, times two edges per 10 ns |
| peak | largest absolute current in the measured period or pass |

`cells/CELL.currents.toml` holds the worst mean and peak of every terminal over the runs, in mA to four significant figures, under `[mean_ma]` and `[peak_ma]`, and the run that gave each under `[mean_from]` and `[peak_from]`. A terminal is named by device and pin (`XMN2.D`, `XQ1.S`) and a port as `port.Y`. A rail (`port.IOVDD`, `port.IOVSS`) carries the sum of its device terminals' currents, sample by sample, with each lead counted into its device. `nodal_slice.simulate.wire_current.load(path, cell)` reads the file back and fails on a missing file or table, a terminal of the netlist without an entry, an entry for no terminal, and a value that is not a current. The run folders, with deck, log, `currents.json` and stress record, are kept under `build/wire_current/CELL/`, and the waveforms are deleted once measured.

The runs integrate with Gear's method at steps of at most 1.9 ps and solve with ngspice's own sparse solver. The trapezoidal rule rang from step to step in capacitive branch currents, which the mean counts as charge, and KLU lost the operating point at ss, 3.0 V, 125 C. With a 2 ps limit, some runs stopped with "timestep too small" at the third input edge. In a trial at ff, 3.6 V, -40 C, 0.02 ns into 1.008 pF (not kept as a script), a 1 ps limit moved no mean by more than 0.6 % and no peak above 10 uA by more than 3 %.

The unit tests run that corner once. The mean current of Y is 0.7423 mA with the clamps (0.7422 mA before them), 2.3 % above 2 C VDD f (0.7258 mA), because Y overshoots both rails a little, and within 0.03 % of the load capacitance times the distance that Y travels in the period times the rate.

The run of fsinv_x4 at commit 6f1e53b (`--jobs 4`, on 8 cores shared with other work) took 135 ngspice runs: 108 transients and one stress reference run for each of the 27 corner, supply and temperature settings. They used 1186 s of ngspice CPU time (883 s in a run at commit 7e613d6 with fewer other jobs). In every run, every terminal's mean in the last period was within 0.76 % of the period before, and within 0.1 % for every terminal above 0.1 uA. The router cases, which hold no npn13G2, run with no stress record; the run of four of them at commit a070f8d (the three band cases and two_band, 459 runs) took 1883 s of ngspice CPU time, and the run of `latch_core` and `mux_core` at commit 54a1071 (`--jobs 3`, 108 and 648 runs) took 2755 s (`latch_core` ran again at commit dd93a9e for the wording of its header, 108 runs in 519 s, with the same figures). `latch_core` now runs its vector sequence: 108 runs of three 84 ns passes at commit 50af3b5 (`--jobs 4`) took 3958 s. Each case file names the commit it ran on.

## Wire sizing

`nodal_slice.build` reads `CELL.currents.toml` beside each netlist and sizes every wire and cut that it draws inside the slice from the mean currents in it, against the limits of the SG13G2 Process Specification, section 2.15 Maximum Current Densities. `cells/supply.toml` holds those limits under `[current_limits]`, and a unit test checks them against the technology LEF's DCCURRENTDENSITY. The build stops if a terminal of the netlist has no figure.

| piece | current it is sized for | what grows |
|---|---|---|
| Metal1 trunk of a signal net | half the sum of the net's terminal currents and its port current | trunk width |
| Metal1 trunk of a lifted supply terminal | the sum of the terminals it joins | trunk width |
| Metal2 branch from a terminal | that terminal's current | parallel branches, one Via1 pair each |
| riser between two channels | the smaller of the two trunk currents | parallel risers |
| supply strap joined straight to its rail | that terminal's current | columns of stacked Via1 and Via2 |
| signal pin | the port current | pin width, one Via1 per column under it |
| MOS source and drain strap | the larger of the source and drain current | strap height |
| MOS diffusion strip and its contacts | 2/nf of the strap current (all of it at one finger) | finger counts that overload a strip are refused |
| MOS gate contact | the gate current | checked, never grown |
| npn13G2 terminal metal | that terminal's current, at the narrow side of its metal | checked, never grown |
| Via2 between the slice and each rail | the rail's mean current, and its peak current against the 36 mV via drop of `cells/supply.toml` | the least count the router must place |

Half the sum bounds the current in any wire of a net: whatever splits the net's terminals into two groups carries at most the smaller group's total. The process specification gives only mean-current limits (11 years at 105 C), with no peak, pulsed or RMS limit, so the peak current sizes only the rail Via2 through the drop budget. `build/reports/CELL.place.txt` lists each trunk's current and width and each rail's Via2 count. `doc/studies/wire_current.rst` gives the figures of fsinv_x4.

## Router cases

`tests/cases/router/` holds small cells that test the router where the library's cells do not reach: inverters with a MOS with its drain on a rail and a signal on its source, in the first band and in the bands above it, both kinds with their sources on the rails, a pmos beside the ntap strip, and the npn13G2 row of `two_band`; `latch_core`, an 18-device hv latch core (clocked inverters, a transmission gate, a feedback loop and local clock inverters, transparent while G is high), and `mux_core`, a 12-device hv 2-to-1 mux core (a select inverter, an AOI22 of series stacks and an output inverter), for nets with many terminals and series stacks with inner nets. Each has its netlist, its entry in `cells.toml` and its generated currents file; `latch_core`'s entry holds the vector sequence that its currents come from. `make check` builds them into `build/cases/` (GDS and LEF only) and runs `signoff run signoff/cases.toml` after the library's own run. That configuration signs them off as drawn blocks: DRC, LVS, extraction, LEF, and their static output levels after extraction at tt, ss and ff (`benches/cases_dc.sp`: each inverter with A low and high, the mux in each select state with the chosen input low and high, the latch core transparent with D low and high).

    make cases
    signoff run signoff/cases.toml

## Planted faults

Each file in `tests/faults/` is a patch that `signoff run` applies to a copy of the project, with the `[[fault]]` entry of `signoff/nodal-slice.toml` that names the check it must fail. The copy rebuilds only fsinv_x4.

| fault | patch | must fail |
|---|---|---|
| shunt gate tied to IOVSS | `cells/fsinv_x4.spice` | the rise-to-90 % row at tt |
| shunt gate tied to IOVDD | `cells/fsinv_x4.spice` | the swing row |
| Via1 endcap enclosure one grid step short | `nodal_slice/route.py` | drc |
| npn13G2 of one emitter without its collector contact (the base-collector clamps XQD1 to XQD4) | `nodal_slice/primitives/npn.py` | lvs |
| Metal1 space M1.b of the loaded rule table raised from 0.18 um to 0.20 um | `nodal_slice/rules.py` | rebuilt (lef/fsinv_x4.lef) |

## Run budget

`make check` ends with `build/venv/bin/python tools/budget.py`. It reads the CPU time of the characterisation and of every bench run that the check just made, the wall time of each signoff check, and the time of each make stage (`build/stages.tsv`, written by the Makefile). It then projects every stage of CI for the thirteen planned cells on 2 cores. `doc/budget.rst` gives the figures of one run.

To see how far the simulation settings move the figures, run the cost study after an extraction:

    build/venv/bin/python tools/timestep.py --jobs 4

It runs the characteriser's index corners, the five benches and the stress reference at a 2 ps step, at the former step and at the committed one, at tt, ss and ff, and prints the largest move of each figure.

## Repository

| path | holds |
|---|---|
| `nodal_slice/` | rule table, template, netlist reader, primitives, placer, router, view writers and characteriser |
| `tools/` | study and budget scripts, which import `nodal_slice` and name the cells they study |
| `cells/` | the hand-written netlist of each cell, `cells.toml` (functions and directions), `supply.toml` (rail sizing figures) and `CELL.currents.toml` (terminal currents, written by `nodal_slice.simulate.wire_current`) |
| `benches/` | SPICE benches and load fixtures, and in `benches/studies/` the study decks and scripts with the table of study variants (`variants.py`) |
| `lef/`, `verilog/` | committed views, written by `nodal_slice.build` |
| `lib/` | committed Liberty, written by `nodal_slice.characterise` |
| `signoff/` | `nodal-slice.toml`, the locked limits file and the pending list |
| `tests/` | unit tests, `tests/cases` (inputs the project writes), `tests/fixtures` (files from elsewhere), `tests/faults` |
| `doc/` | template, specification, benches, design review table and studies |

GDS, extraction output and waveforms stay in `build/` and are never committed.
