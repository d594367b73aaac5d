# Weigh-Pins

Weigh-Pins measures the pin capacitance of standard cells in ngspice and writes it as Liberty that OpenSTA and Yosys read. Each input pin is driven through every side state with a ramp, a hold, a falling ramp and a hold, and the charge into the pin is integrated in Python from the vectors that the deck writes. The settled charge over the swing gives `capacitance`, the charge over the ramp gives `rise_capacitance` and `fall_capacitance`, and the difference between switching and held side states gives the Miller part. Every value is compared with the kit's shipped Liberty, and the report lists each pin's values, side states and errors.

A second, independent method takes each pin's capacitance from its AC admittance over a DC bias sweep, and the two must agree on every written pin. The kit cells come from sky130_fd_sc_hd with their plain SPICE netlists and the models of `libs.tech/combined`. The own cells (`wp_*`) are written by `python -m weighpins.sizing` into `cells/` by the unit-resistance rule. The first corner is tt_025C_1v80. The method is described in `doc/method.rst`. What the specification asks for and is not built yet stands in `signoff/pending`, one row each.

## Commands

Two commands set up and run everything on a fresh machine, from the repository's root.

| command | what it does |
|---|---|
| `make lib` | the main job: sets up `.venv`, characterises every kit and own cell and writes `build/lib/CORNER/kit_cells.lib`, `own_cells.lib` and `reports/` |
| `make test` | the tests, as CI runs them: unit tests, the fixed CI sample, `signoff run` on each configuration, the pending list and the run's counts |

`weighpins run`, `pincap`, `liberty`, `figures` and `findings` can also be called directly (`.venv/bin/weighpins --help`), and `python -m weighpins.mapping LIB OUT` maps the design in `synth/` with a written library and proves it equal to the RTL. Results are cached under `build/cache` by the digest of the deck, its `.spiceinit`, the ngspice version and every model file it opens, so a second `make lib` starts no ngspice.

## Tools

The machine must have ngspice, OpenSTA (`sta`), Yosys, the sky130A kit in `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff run signoff/kit_cells.toml` and `signoff run signoff/own_cells.toml` judge the written Liberty against fresh ngspice runs and run the project's own bench. Only a last line of SIGNOFF PASS is signed off.
