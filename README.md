# Weigh-Pins

Weigh-Pins measures the pin capacitance of standard cells in ngspice and writes it as Liberty that OpenSTA and Yosys read. Each input pin is driven through every side state with a ramp, a hold, a falling ramp and a hold, and the charge into the pin is integrated in Python from the vectors that the deck writes. The settled charge over the swing gives `capacitance`, the charge while the pin crosses the 20 % and 80 % thresholds gives `rise_capacitance` and `fall_capacitance` (the load of the interval that a timer's transition measures, the method, section 3.4), and the difference between switching and held side states gives the Miller part. Every value is compared with the kit's shipped Liberty, and the report lists each pin's values, side states and errors.

A second, independent method takes each pin's capacitance from its AC admittance over a DC bias sweep, and the two must agree on every written pin. Every combinational cell also carries NLDM delay and transition tables, refined from the kit's own index grid of the same arc (the kit inverter's for the own cells) until bilinear interpolation holds every cell centre to half the sign-off bound, and the kit cells' tables are compared with the kit's shipped tables, the bench `python -m weighpins.bench.paths` holds them to ngspice on the three longest paths of the design in `synth/`, and `python -m weighpins.bench.fo4` on wp_inv_1 driving the A pins of four wp_nand2_1 (B high, 5 fF on each output). A flip-flop without clear or preset carries its CLK to Q tables (`rising_edge`), refined from the kit's index with the stored state loaded with the opposite value first (the method, section 6.5), and its setup, hold and pulse widths stand on `signoff/pending` until they are built. Device sweeps of the three sky130 transistors feed the hand-analysis model of Performance Characterization, whose input capacitance and intrinsic load of every pin are reported beside the measurement and the shipped values. The kit cells come from sky130_fd_sc_hd with their plain SPICE netlists and the models of `libs.tech/combined`. The own cells (`wp_*`) are written by `python -m weighpins.cells.sizing` into `cells/` by the unit-resistance rule. The first corner is tt_025C_1v80. The method is given in the Weigh-Pins pin capacitance datasheet (the method, in `doc/`), and the design review table of the same folder lists each finding with what covers it. What the specification asks for and is not built yet stands in `signoff/pending`, one row each.

## 1 Commands

Two commands set up and run everything on a fresh machine, from the repository's root.

| command | what it does |
|---|---|
| `make lib` | the main job: sets up `.venv`, characterises every cell of `weighpins/common/default_cells.txt` (nine kit and six own cells) and writes `build/lib/CORNER/kit_cells.lib`, `own_cells.lib` and the reports in `build/reports/` |
| `make test` | the tests, as CI runs them: the fixed CI sample on one worker a core, unit tests, `signoff run` on each configuration, the pending list and the run's counts |

`make reports` writes the committed outputs: the main job's reports into `reports/`, and a copy of the sample's complete libraries into `liberty/CORNER/`. No other target writes a tracked file, so a run leaves the tree clean and its reports name a clean commit. `make release` builds the complete libraries and the sample, runs `signoff run --release -D scope=lib` on both configurations, and writes `reports/release_CORNER.md` and `reports/kit_timing_CORNER.md`. It fails while a verdict is short of SIGNOFF PASS or `signoff/pending` holds a row.

`weighpins run`, `pincap`, `liberty`, `figures` and `findings` can also be called directly (`.venv/bin/weighpins --help`). `weighpins liberty --window edge` (or `half`) writes the libraries with another window of the edge capacitance under `build/scoped/`, from the same cached results, so that the definitions can be compared in the fo4 bench (the method, section 3.4). Any cell of the kit's Liberty can be named with `--cell NAME` (more than once) or `--cell-list FILE` (one name a line, `#` for comments), and a cell whose logic the tool cannot model (a latch, a state table, a flip-flop with an asynchronous clear or preset, a cell with no input) is refused with the reason while the others run. `python -m weighpins.write.kit_timing` reports the kit tables against signoff's comparison with the kit's tables, and `python -m weighpins.bench.mapping LIB OUT` maps the design in `synth/` with a written library and proves it equal to the RTL. Every deck reads the run's own model library, `build/models/CORNER.spice`, a copy of the devices that the netlists use from the kit's full library, which an identity deck holds to the full library before any deck reads it (the method, section 7.4). Results are cached under `build/cache` by the digest of the deck, its `.spiceinit`, the ngspice version and the model library, whose header holds a digest of every model file that the full library opens, so a second `make lib` starts no ngspice. The option `--deadline MINUTES` ends a run with exit code 1 when its ngspice runs are not done in that time, and `make test` runs the sample with `--deadline 38` and one worker a core of the machine (at least two). `--workers` takes 1 up to the machine's cores (one ngspice run a core), or 2 on a machine of one core, and a run is refused with both numbers named outside that range. Ctrl-C kills the running decks, caches none of them, prints one line naming what was running, and exits with code 130.

A cold `make lib` on a clean clone at commit be2c7ff took 50 min 9 s on two workers pinned to two cores (`taskset -c 6,7`), the set-up included (160 decks, 160 ngspice starts, 20,520 transient points and 13,576 AC points, 5,541 worker-s), while the other six cores ran `.ci/run` pinned to two cores, `.ci/run` with Python 3.13 on four and unit tests. The warm full run after it, the first step of `make reports`, took 28 s (160 decks, all cached, no ngspice start). The PNG histograms of a full run are written to `build/reports/`.

## 2 Outputs

A run is full when it covers both libraries and every cell of each, and the CI sample (`--sample`) counts as full. The sample's Liberty goes to `build/sample/CORNER/`, apart from the complete libraries, and only the sample is committed in `liberty/CORNER/`. A run narrowed by `--library`, `--cell` or `--cell-list` writes every output under `build/scoped/SCOPE/`, where SCOPE joins the library names and any named cells with `+` (for example `kit+sky130_fd_sc_hd__inv_1`), and never replaces the outputs of a full run. A SCOPE longer than 100 characters becomes the library names followed by the first 12 hex digits of the sha256 of the whole name. The `figures` command covers the kit library alone by default, and its counts go to `build/scoped/kit/`. The outputs are placed as given in the table below.

| output | full run | narrowed run |
|---|---|---|
| Liberty and its tables file (`*_cells.tables.csv`) | `build/lib/CORNER/`, or `build/sample/CORNER/` for the sample | `build/scoped/SCOPE/lib/CORNER/` or `build/scoped/SCOPE/sample/CORNER/` |
| Markdown reports (pin capacitance, own cells, own timing, devices, findings) | `build/reports/` (or `--reports DIR`, and `--reports reports` for the committed ones) | `build/scoped/SCOPE/reports/` |
| PNG histograms | `build/reports/` | `build/scoped/SCOPE/reports/` |
| counts line | `build/counts_COMMAND.txt` | `build/scoped/SCOPE/counts_COMMAND.txt` |

A library that leaves out a listed cell (refused, failed, short of the AC agreement or untimed) is written as `kit_cells.incomplete.lib` (or `own_cells.incomplete.lib`) with its tables file, in the same folder, and never over the complete library of an earlier run, which the run names as kept. A later complete run removes the incomplete files. Signoff, the benches and `make reports` read the complete name alone. An arc left out because its table missed after refinement does not make the library incomplete, as it stands on `signoff/pending`. On a run narrowed to some of the own cells, the fo4 and paths benches may lack the cells they need, and then each gives a note and the run does not fail. On a run of every own cell a bench that fails fails the run.

Each output is written to a temporary file in the same folder and then renamed, so an interrupted run leaves the last complete file in place. A second run on a build folder that is in use is refused with the process id of the first. Runs of different build folders may share one result cache with `--cache DIR`, which the signoff benches use, because signoff runs them side by side (each in `build/benches/NAME`, with the cache of `build/cache`).

## 3 Tools

The machine must have ngspice, OpenSTA (`sta`), Yosys, the sky130A kit in `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off tool. The first line that a run prints names the kit root and whether it came from `PDK_ROOT` or the default. A `PDK_ROOT` or `SIGNOFF_CORNER` that is set but empty is refused, and so is a `SIGNOFF_CORNER` that names no corner, each with the variable named. A relative `PDK_ROOT` is taken from the folder in which the run starts. `signoff run signoff/kit_cells.toml` and `signoff run signoff/own_cells.toml` judge the sample's Liberty against fresh ngspice runs and the kit's tables, and run the project's own benches, and `-D scope=lib` points them at the complete libraries. Only a last line of SIGNOFF PASS is signed off.
