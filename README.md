# nodal-slice

nodal-slice is a layout synthesiser for IHP SG13G2. You give it the transistor netlist of a 3.3 V cell, and it draws that cell as a slice one sg13g2_io pad wide (80 um) and as shallow as it can. The slices are output-retiming latches, clock gates and clock multiplexers that sit on the core side of the pad ring, one under each pad. Each slice ends in a full-swing BiCMOS driver: an npn13G2 emitter follower pulls up, an sg13_hv_nmos pulls down, and a feedback inverter switches the base-emitter shunt.

The synthesiser draws every device with its own gdstk primitives, places them in bands with a fixed seed and a fixed count of moves, and wires them with its own channel router on Metal1 and Metal2. Supplies enter on Metal3 rails (IOVDD and IOVSS) at fixed distances from the pad-side edge, and signal pins sit on Metal2 at the core-side edge.

## Getting started

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 or newer, KLayout, ngspice, Magic, Netgen and the `signoff` command on the PATH. `signoff` is the project's sign-off tool: it runs the kit's DRC, LVS through Magic and Netgen, extraction, the LEF and originality checks and the logic simulation, and it decides the verdict.

Build the library (GDS, LEF, Verilog and the template table under `build/`):

    make

Run the unit tests, the extraction and the whole sign-off, then print the open items:

    make check

Both commands set up the Python environment in `build/venv` on first use. The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

After a change that moves a view, run `make views` and commit `lef/`, `verilog/` and `doc/template_values.rst`. Sign-off compares the committed views with the ones just built.

## Running a bench

`signoff run` runs each bench of `signoff/nodal-slice.toml` through `nodal_slice.bench`. The runner adds the kit's models, the pgate load fixture and the extracted cell with a 0 V source in every npn13G2 lead, prints the deck's figures and those of the stress record, and writes the record as `stress.json` in the run folder. To run one bench yourself at a corner, supply and temperature, extract the cell first:

    signoff extract signoff/nodal-slice.toml
    build/venv/bin/python -m nodal_slice.bench benches/swing.sp --corner ss --vdd 3.6 --temp 125

The run folder is `build/benches/swing/ss_3.6V_125C` unless you give `--folder`.

## Repository

| path | holds |
|---|---|
| `nodal_slice/` | rule table, template, netlist reader, primitives, placer, router and view writers |
| `cells/` | the hand-written netlist of each cell, `cells.toml` (functions and directions) and `supply.toml` (rail sizing figures) |
| `benches/` | SPICE benches and load fixtures |
| `lef/`, `verilog/` | committed views, written by `nodal_slice.build` |
| `signoff/` | `nodal-slice.toml`, the locked limits file and the pending list |
| `tests/` | unit tests, `tests/cases` (inputs the project writes), `tests/fixtures` (files from elsewhere), `tests/faults` |
| `doc/` | template, specification, design review table and studies |

GDS, extraction output and waveforms stay in `build/` and are never committed.
