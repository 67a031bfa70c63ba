# Baymem

Baymem is a Python library that draws analog layout on IHP SG13G2 from the kit's SG13_dev PCells through laygo2, and writes the matching sizing, netlists and benches from the same source. With it the project builds the dual current memory of a monolithic particle-sensor pixel, two switched-current copiers that hold samples of the pixel current one 10 us frame apart so that the column end can subtract them (correlated double sampling).

## Set-up

On a fresh machine, run these two commands from the clone's root.

```
make
make test
```

`make` creates the virtual environment `.venv` if it is missing and installs Baymem into it with its test extra. It then writes every netlist to `build/netlist`, draws every layout into `build/gds`, writes the LEF views of `dual_memory` and `cascode_bias` to `build/lef`, compiles the Verilog-A model into `build/models` and runs `signoff run` on every configuration in `signoff/`, `dual_memory.toml` for the memory cell and `primitives.toml` for the primitive library.

`make test` does the same set-up and builds, draws a picture of every layout, runs pytest on `tests/`, and then runs `signoff run` on every configuration in `signoff/` whole, one after the other. It prints each run's output as it comes, keeps a copy in `build/logs`, and prints each run's wall time in seconds.

Two lists tell you what is not met yet. pytest marks each listed miss of the tests as an expected failure, and `make test` prints the reason of every one of them in pytest's short summary. The figures and parts of the plan that are not met or not built stand in `signoff/pending`, which `.ci/run` prints before the tests. In each run, signoff prints every failed item that the list holds open with the reason written there.

While you work, `make netlists`, `make layouts`, `make lef`, `make models`, `make pictures`, `make kpex`, `make signoff` and `make clean` run one step each. `make check-structure` runs the project's own layout rule check on the drawn `dual_memory`, `make check-wide-space` checks the kit's spaces beside wide metal lines (M1.e, M1.f, Mn.e and Mn.f) on every drawn layout, because the kit's deck that signoff runs does not report two wide lines too close, `make study-npn` runs the study of the npn array's delta Vbe (`doc/studies/npn_dvbe.rst`) into `build/studies`, `make study-pitch` runs the study of the 15 um pitch (`doc/studies/pitch.rst`) there, `make study-cascode-bias` runs the study of the `cascode_bias` diode (`doc/studies/cascode_bias.rst`) there, and `make model-fit` fits the model card `models/dual_memory_model.sp` to the transistor benches at every corner. `make datasheet` writes `doc/dual_memory_datasheet.rst` and its pictures in `doc/pictures` from the last `make signoff` run of `dual_memory`. It refuses a run that `make signoff` did not record, or one that started from a tree with changes or untracked files, because the sheet names the commit that made its figures. CI runs `.ci/run`, which checks the tools below, prints the pending list and runs `make test`.

## Verdicts

Every signoff run ends with a verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the project's pending list, and the design is not yet signed off. Both let `make` go on, and any other last line stops it with an error.

## Tools

You need these installed on the machine. They are not part of the project, and `make` does not install them.

| tool | used for |
|---|---|
| `signoff` | signs off every configuration in `signoff/` with DRC, LVS, R-C extraction and the benches at each corner |
| ngspice | benches and the gm/ID tables |
| KLayout | the kit's DRC deck, run by signoff, and the layout pictures of `make pictures` |
| Magic | extraction, run by signoff |
| Netgen | LVS, run by signoff |
| OpenVAF | compiles the Verilog-A model of the cell for ngspice |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2`, with the SG13_dev PCells and the device models |

`python3` must be Python 3.11 or newer.

## Python packages

`make` installs laygo2 0.6.9, numpy, PyYAML, matplotlib, klayout 0.30 (the PyPI module of KLayout), psutil and pytest from PyPI. laygo2 needs numpy, PyYAML and matplotlib when it is imported but does not declare them, and the kit's PCell library warns when psutil is missing, so Baymem lists all four as its own dependencies. Every package that the plan names is served on PyPI, so none is replaced. klayout-pex 0.6.12, the second extractor, needs Python 3.12, so `make kpex` installs it into its own environment `.venv-kpex` from `/root/.pyenv/versions/3.12.1/bin/python` (set `KPEX_PYTHON` to use another interpreter). `make`, `make signoff` and `make test` make that environment first.

## Folders

These folders hold the project as it stands.

| folder | contents |
|---|---|
| `baymem/tech/` | layers, rules, SG13_dev PCell loading, laygo2 templates and grids |
| `baymem/layout/` | laygo2-to-KLayout export, drawing helpers, net extraction of drawn layouts and the LEF writer |
| `baymem/sizing/` | gm/ID tables and sizing |
| `baymem/primitives/` | the eight layout primitives: `pair_interdigitated`, `pair_centroid`, `mirror_cascode`, `mim_pair`, `switch_dummy`, `ring_ptap`, `ring_nwell`, `npn_centroid` |
| `baymem/cells/` | schematics and layouts of `dual_memory`, its 2 x 2 array `dual_memory_quad` and `cascode_bias`, and in `primitives/` the signed-off instance of each primitive with its size variants |
| `baymem/netlist.py` | SPICE writer, and the reader of the ports on a `.subckt` line for the LEF writer and the datasheet |
| `baymem/decks.py` | reads the parameters of a bench deck and the project files it includes, for the model fit and the datasheet |
| `baymem/build.py` | writes every netlist (`python -m baymem.build netlists`), draws every layout (`... layouts`) and writes the LEF views (`... lef`) |
| `baymem/checks/` | own layout rule check (ring, shields), wide-line metal space check, coupling table, klayout-pex cross-check, design review covers |
| `benches/` | ngspice decks |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | pytest, with `cases/` for the project's own inputs and `faults/` for the planted-fault patches |
| `tools/` | table generators, the datasheet generator, the layout picture script and the model fit |
| `models/` | Verilog-A model of `dual_memory` and its fitted card, the card generated by `make model-fit` |
| `lef/` | committed LEF views of `dual_memory` and `cascode_bias`, generated by `make lef` |
| `doc/` | cell note, generated datasheet with its pictures, design review table, primitive user guide (`primitives.rst`) and studies |
| `build/` | generated netlists, GDS, extracted netlists and simulation output, not committed |

Later steps of the plan add these. They do not exist yet.

| folder | contents | step that adds it |
|---|---|---|
| `tests/fixtures/` | files taken from elsewhere | the first test that needs one |
| `temp_monitor` in `baymem/cells/` | PTAT temperature monitor | temperature monitor |
