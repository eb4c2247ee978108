# Ileff

Ileff is a path correlation kit for open process kits. It fits device parameters into technology files and characterises standard cells with ngspice into Liberty (NLDM) that OpenSTA and Yosys read, extracts wires into RC trees, pi models and SPEF, and times driver-and-wire stages beside OpenSTA against transistor-level runs; SDF and whole-path checks are still to come. Every number it writes comes from its own ngspice runs on the kit's device models and cell netlists; no table of a shipped library is copied. The two kits on this machine are served: sky130A with sky130_fd_sc_hd, and ihp-sg13g2 with sg13g2_stdcell, each at its nominal supply at 25 C and at 340 K.

## 1 Commands

Two commands do all the set-up, from a clone with the tools of section 2 installed.

| command | what it does |
|---|---|
| `make models` | main job: builds `ileff`, writes the technology files of both kits into build/devices/ (`make devices`), the wire trees, pi models and SPEF into build/wires/ (`make wires`), characterises every cell of the `full` lists in kits/ at every corner of both kits into build/models/full/, and writes the stages of every written cell into build/stages/full/ |
| `make test` | builds, runs the unit tests, writes the technology files, characterises the CI sample into build/models/ci/, draws and extracts the wires into build/wires/ (`make wires`), writes the CI stage cases into build/stages/ci/ (`make stages`), maps a comparator with Yosys on each Liberty written, and runs `signoff` on both kits |

`.ci/run` installs the Debian packages, checks the tools, prints signoff/pending and calls `make test`. Set `JOBS=N` to bound the number of ngspice processes (default: every core). `make update-models` copies the CI sample, the technology files, the wire reports and the stage reports into models/, where the sign-off compares them with the ones just built.

`make ileff` builds the program with CMake (`cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release && cmake --build build/cmake`), through ccache where it is installed, and the binary lands in build/cmake/ileff, beside the unit tests (build/cmake/ileff_tests). `make ileff BUILD=build/fault TARGETS=ileff` builds the program alone in another tree, as the planted faults do. It has five subcommands.

| subcommand | what it does |
|---|---|
| `ileff devices --kit KIT --out DIR` | fits the device fields of every corner of a kit into a technology file, with its fit report |
| `ileff characterise --kit KIT --set ci --out DIR` | characterises the cells of a list in kits/ into one Liberty file and report per corner |
| `ileff wires --kit KIT --out DIR` | draws each wire of the kit in Magic between a driver and a receiver cell, extracts it into an RC tree and writes the trees, the pi models and SPEF of every corner, with a wire report |
| `ileff stages --kit KIT --set ci --out DIR` | computes the effective capacitance, driver delay and wire delay of each stage case (driver arc, edge, input slew, wire) with the table driver, times the same cases in OpenSTA, and writes stages.txt per corner with a stage report |
| `ileff netlist --kit KIT --cell CELL` | lists the devices of a kit cell with W and L in metres, as the characteriser reads them |

`ileff` finds kits/, decks/, tcl/, models/ and build/runs/ from its own location in the build folder, so it runs from any working folder; `--kits`, `--decks`, `--tcl`, `--models` and `--runs` override them, and `ileff characterise --help` shows the defaults. `ileff --version` prints the commit it was built from. A run that is interrupted (SIGINT, SIGTERM or SIGHUP) ends its ngspice processes and leaves the earlier output in place, because new files are written beside the old ones and renamed only when every file is complete.

## 2 Tools

The project needs these tools on PATH and the kits under `$PDK_ROOT`.

| tool | use |
|---|---|
| ngspice | every simulation, one process at a time a worker |
| yosys | mapping test of each written Liberty |
| magic | wire layouts, DRC and extraction of the wire step (tcl/wires.tcl), and extraction of each kit's inv_1 for the drain-junction test |
| sta (OpenSTA) | read by `signoff` for the Liberty check, by the stage step (tcl/stages.tcl), by the SPEF test of the wire step, and by the generator of the stage bench's test cases (tests/cases/stages/stage_cases.py) |
| signoff | the project's sign-off (section 3); its last line is the verdict, and only SIGNOFF PASS is signed off |
| python3 (3.11 or later) | the devices, wires and stages benches (src/devices/proof_bench.py, src/wires/playback_bench.py, src/stages/stage_bench.py) and their shared code in src/spice |
| ccache | fault builds in a fresh tree recompile only the patched files |
| cmake, g++, Eigen, Boost, GoogleTest, toml++, fmt, CLI11, nlohmann-json | the build (Debian packages) |

## 3 Sign-off

`signoff` is the project's sign-off. `signoff run signoff/sky130.toml` and `signoff run signoff/sg13g2.toml` judge the CI sample; `-D set=full` points them at the libraries of the main job. The last line of a run is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every cell, row and part of the plan not built yet, and is empty only when all are. No release is cut while it holds a row.

## 4 Status

The device step and the combinational characteriser are built. Each kit and corner has a committed technology file under models/ with its fit report: Gate and Drain CapPerWidth, and for both device types EffResWidth, EffResStackRatio, OffCurrent with MinOffCurrent, SubthresholdSwing, DIBL, SubthresholdTempSwing and CharacterizedTemperature. A field whose proof misses is left out and named in the file, and stands on signoff/pending with its error (the off currents of both kits and the sky130A PMOS DIBL). The table gives the cells of the CI sample, committed beside them with a short report each.

| kit | cells | corners |
|---|---|---|
| sky130A | sky130_fd_sc_hd__o21ai_2, inv_1, nand2_1, buf_1 | tt_025C_1v80, tt_340K_1v80 |
| ihp-sg13g2 | sg13g2_a21oi_1, inv_1, nand2_1, buf_1 | typ_1p20V_25C, typ_1p20V_340K |

Every per-width field holds for one finger between the smallest and the largest fit width of its type, which each technology file names, and a wider device is several fingers in parallel. The kit median errors and the device proof errors that `signoff run` reported on the committed files are in doc/ileff.rst, with the run that made them.

The wire step is built. Each kit's eight wires (two layers at 25, 100, 400 and 1600 um) are drawn and extracted in Magic, reduced to pi models at each corner and written as SPEF; models/KIT/wires_report.txt gives each wire's DRC count, resistance and capacitance against the tech file's hand calculation, and its pi models. The sign-off's `wires` bench plays every pi back against its full tree under inv_1 and buf_8.

The stage step with the table driver is built. Each stage case drives one of the eight wires with a characterised cell; Ileff's effective capacitance, driver delay and two-pole wire delay stand beside OpenSTA's in models/KIT/stages_report.txt, and the sign-off's `stages` bench holds Ceff and the stage delay against ngspice. The stage delays into the short wires (25 and 100 um on ihp-sg13g2, and 25 um for sky130A inv_1 and nand2_1) miss by their receiver term, because the receiver's transistors load the wire less than its Liberty pin capacitance up to the threshold; they are still run and printed, but kits/KIT.cells.toml leaves them out of the judged figure and signoff/pending lists them. The R_EFF driver, paths, flip-flops, three-state cells and the other cells of the brief are not built yet and stand on signoff/pending.

## 5 Layout

The folders follow the steps of the flow.

| folder | contents |
|---|---|
| src/kit | kit descriptions and errors |
| src/spice | deck templates filled in, ngspice runs, log checks, SPICE netlist reader |
| src/liberty | Liberty reader, writer and table lookup |
| src/cells | functions, arcs and side states, measures, grid refinement, characterisation |
| src/devices | width spans, drive sweeps, fits, technology file, the devices bench of the sign-off |
| src/wires | Magic runs, tech file and LEF readers, RC trees, moments and pi models, SPEF, the wires bench of the sign-off |
| src/stages | table driver, effective capacitance, two-pole wire delay, OpenSTA runs, stages.txt, the stages bench of the sign-off |
| src/report | characterisation, device fit, wire and stage reports |
| src/cli | `ileff` subcommands |
| decks | SPICE deck templates |
| tcl | Magic wire layout script, Magic inv_1 extraction script, Yosys mapping script, OpenSTA stage script |
| cmake | build-time script that records the commit for `ileff --version` |
| kits | kit descriptions and cell lists |
| models | committed technology files and CI sample Liberty, with their reports |
| signoff | sign-off configurations, locked limits, pending list |
| tests | unit tests, project-written cases, planted-fault patches, Yosys test |
| doc | datasheet and design review table |
