# Baymem

Baymem is a Python library that draws analog layout on IHP SG13G2 from the kit's SG13_dev PCells through laygo2, and writes the matching sizing, netlists and benches from the same source. With it the project builds the dual current memory of a monolithic particle-sensor pixel, two switched-current copiers that hold samples of the pixel current one 10 us frame apart so that the column end can subtract them (correlated double sampling).

## Set-up

On a fresh machine, run these two commands from the clone's root.

```
make
make test
```

`make` creates the virtual environment `.venv` if it is missing and installs Baymem into it with its test extra. It then writes every netlist to `build/netlist`, draws every layout into `build/gds` and runs `signoff run signoff/dual_memory.toml`.

`make test` does the same set-up and builds, runs pytest on `tests/`, and then runs `signoff run` on every configuration in `signoff/` whole, one after the other. It prints each run's output as it comes, keeps a copy in `build/logs`, and prints each run's wall time in seconds.

While you work, `make netlists`, `make layouts`, `make signoff` and `make clean` run one step each. CI runs `.ci/run`, which checks the tools below, prints the pending list and runs `make test`.

## Verdicts

Every signoff run ends with a verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the project's pending list, and the design is not yet signed off. Both let `make` go on, and any other last line stops it with an error.

## Tools

You need these installed on the machine. They are not part of the project, and `make` does not install them.

| tool | used for |
|---|---|
| `signoff` | signs off every configuration in `signoff/` with DRC, LVS, extraction and the benches at each corner |
| ngspice | benches and the gm/ID tables |
| KLayout | the kit's DRC deck, run by signoff |
| Magic | extraction, run by signoff |
| Netgen | LVS, run by signoff |
| OpenVAF | compiles the Verilog-A model of the cell for ngspice |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2`, with the SG13_dev PCells and the device models |

`python3` must be Python 3.11 or newer.

## Python packages

`make` installs laygo2 0.6.9, numpy, PyYAML, matplotlib, klayout 0.30 (the PyPI module of KLayout), psutil and pytest from PyPI. laygo2 needs numpy, PyYAML and matplotlib when it is imported but does not declare them, and the kit's PCell library warns when psutil is missing, so Baymem lists all four as its own dependencies. Every package that the plan names is served on PyPI, so none is replaced. klayout-pex, the second extractor, is served too and is used in a later step from its own Python 3.12 environment.

## Folders

| folder | contents |
|---|---|
| `baymem/tech/` | layers, rules, SG13_dev PCell loading, laygo2 templates and grids |
| `baymem/layout/` | laygo2-to-KLayout export, LEF writer |
| `baymem/sizing/` | gm/ID tables and sizing |
| `baymem/netlist.py` | SPICE writer |
| `baymem/primitives/` | the eight layout primitives |
| `baymem/cells/` | `dual_memory`, `cascode_bias`, `temp_monitor` |
| `baymem/checks/` | own rule check (ring, shield), coupling table |
| `benches/` | ngspice decks |
| `models/` | Verilog-A |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` (files from elsewhere) and `faults/` (planted-fault patches) |
| `tools/` | table generators |
| `doc/` | user guide, datasheets, design review table |
| `lef/` | committed LEF views |
| `build/` | generated netlists, GDS, extracted netlists and simulation output, not committed |
