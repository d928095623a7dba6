# unacyc

unacyc sizes, draws and characterises one cell of a cyclic redundant-signed-digit ADC on IHP SG13G2. It reads a specification (`specs/rsd6_sg13g2.toml` by default, 6 bits, 400 mVpp, 10 MHz) and the limits of the sign-off (`signoff/rsd_cell.limits.toml`), builds gm/ID and switch tables from the kit's models, sizes the capacitors, switches and OTA, and writes the netlists, the testbenches and the GDS of the blocks that exist so far. The `signoff` command judges the result. The design notes are in `doc/`.

## Running

On a fresh machine, from the root of a clone:

    bash .ci/run --setup    # installs what is missing into build/venv, then builds
    make test               # the build, pytest and the sign-off

`bash .ci/run` with no argument installs and then runs `make test`, which is what CI does. `.ci/run` needs no standard input and works with an empty HOME, which it leaves as it was. It prints the wall time of the install, the build, pytest and the sign-off, the time of each sign-off check, and then the open items of `signoff/pending`. It exits non-zero if the build or pytest fails, if the sign-off ends in SIGNOFF FAIL or SIGNOFF ERROR, or if the sign-off's report cannot be read.

| command | does |
|---|---|
| `make` or `make build` | tables, sizing record, netlists and GDS under `build/`, each rebuilt only when its inputs change |
| `make test` | the build, pytest on every core, then `signoff run signoff/rsd_cell.toml` whole on every core, with the time of each part and of each sign-off check |
| `make signoff` | the build if needed, then the sign-off alone and the time of each check |
| `make pytest` | pytest alone, on every core |

The Makefile takes `PYTHON`, `SPEC`, `OUT` (default `build`), `WORKERS` (simulator processes of the tables, default 2) and `JOBS` (cores given to pytest-xdist and to the sign-off, default every core that `nproc` counts). `PYTHON` is `build/venv/bin/python` once `.ci/run` has made the venv, and `python3` before. The venv's `bin` then also goes first on PATH for the sign-off, whose bench scripts call `python3` and whose LVS calls `netgen`. make rebuilds when the content of the specification or the limits changes, not only their time.

`make signoff OUT=dir` signs off the build in `dir` (made from `SPEC`, so a build of another specification needs the same `SPEC` here) and keeps its reports apart from every other build's. The sign-off's output goes to `dir/signoff.out` and its reports (report.json and every tool's log) to `dir/signoff/rsd_cell/`, so two builds, such as `build` and `build_fast`, keep their own. `make test OUT=dir` reads its verdict and report.json from the same places, and `.ci/run` reads them from `build/signoff.out` and `build/signoff/rsd_cell/`. A sign-off run by hand writes to `build/signoff/rsd_cell/` unless it is given `--out`.

After `.ci/run` the command is `build/venv/bin/unacyc` (or `unacyc` after `source build/venv/bin/activate`). `build/venv/bin/python -m unacyc` from the root of the clone is the same command. The system's `python3` lacks scipy and optuna, so it cannot run it. Every verb takes `--spec` (the specification), `--limits` (the limits file with the corners and the rows, default `signoff/rsd_cell.limits.toml`), `--out` (default `build`) and `--workers` (parallel simulator processes):

| verb | writes |
|---|---|
| `unacyc spec` | nothing; prints the checked values, the derived budgets and the corners |
| `unacyc tables` | `build/tables/` |
| `unacyc size` | `build/sizing/record.json` |
| `unacyc netlist` | `build/netlist/`, the block subcircuits and the testbenches |
| `unacyc layout` | `build/gds/` |
| `unacyc build` | all of the above in order |
| `unacyc op` | `build/op/ota.txt`, the OTA's supply current and the saturation margin of each device at every corner, and its input offset over 40 mismatch samples at tt (schematic) |
| `unacyc check` | `build/gds/check.txt`; the layout check of the matched groups (centroids, symmetry, orientations, dummies, guard rings) in the GDS alone; `make` runs it after the layout and stops on a failure |
| `unacyc parasitics` | `build/parasitics/report.txt`, the capacitance on sc_core's virtual ground and the resistance of its transfer path against the sizing (`--netlist` takes an extracted netlist) |
| `unacyc inject` | `build/inject/report.txt`, the doubling gain and the threshold shift from charge injection at every corner and at tt with the lowest supply (`--netlists` takes a folder of extracted netlists) |
| `unacyc step` | `build/step/report.txt`, the settling time of full-scale input transfers of both signs and a doubling with D = 0 at every corner, the hold error, the droop and the reset memory (`--netlists` takes a folder of extracted netlists); the sign-off runs the same bench as `step` for the settling row |
| `unacyc track` | `build/track/report.txt`, the T/H1 track bandwidth (of the voltage across C1) at nine input levels at every corner against the sizing record's prediction with Cb as sized and halved, and the pump's mean supply current at the clock rate (`--netlists` takes a folder of extracted netlists); the sign-off runs the same bench as `track` for the th_bandwidth row |
| `unacyc stress` | `build/stress/report.txt`, the largest magnitude of Vgs, Vgd, Vds and off-state Vgb and the largest junction bias at every corner of the step and track benches, each with its device, and every violation of the stress limits, which fails the verb (`--netlists` takes a folder of extracted netlists) |
| `unacyc offsets` | `build/offsets/report.txt`, the behavioural Monte Carlo of the threshold-shift split (see `doc/behaviour.rst`) |
| `unacyc paper` | nothing; recomputes the reference paper's kT/C, LSB and Table 2 and flags the entry that does not follow (see `doc/paper.rst`) |

`build/venv/bin/python studies/compensation.py [OUT]`, after `make build`, runs the schematic loop bench on the sized OTA and on the compensation variants of `doc/ota.rst`, and the schematic step bench on the sized OTA and on a copy with CC doubled, and writes `OUT/report.txt` (default `build/study`). `build/venv/bin/python studies/reset_release.py [NETLISTS] [OUT]` runs the step bench at ss_hot and ss_cold with the reset opening 0 to 8 ns before the end of phase 1, on the netlists in NETLISTS (default `build/netlist`; the sign-off's extraction is in `build/signoff/rsd_cell/netlists`), and writes `OUT/report.txt` (default `build/study_release`).

Every verb prints the files it wrote, and `tables` and `size` show their progress. A step removes what it will rewrite and everything made from it before it starts, so a failed step leaves no older netlist or GDS behind. Every verb that reads the sizing record refuses a record made from another specification or limits file, and it does so before it removes anything, so the earlier netlists, GDS or reports stay as they were. `step` and `track` write a corner that could not be measured into their report with the reason and then exit non-zero, and `inject` and `stress` stop at the first such error. A specification that cannot be met (kT/C above a tenth of an LSB, an input range outside the supply, a supply range that differs from the corners, no time left to settle) stops every verb with a message that names its keys.

## The specification

The specification holds the designer's inputs and design choices, and no limit. `unacyc spec --spec FILE` checks a file and prints what follows from it. These are the keys that a designer changes:

| key | default | what follows from it |
|---|---|---|
| `kit` | `ihp-sg13g2` | the models, rules and devices; the only kit known |
| `adc.bits` | 6 | the LSB and the kT/C bound (a tenth of an LSB) |
| `adc.fsr_vpp` | 0.4 | single-ended full-scale range in V; vrefp and vrefn at vcm ± FSR/2, the thresholds at vcm ± FSR/4, the output swing |
| `adc.clock_hz` | 10e6 | the period, and with `duty` and the `timing` keys the settling window |
| `adc.duty` | 0.5 | share of the period in phase 1 |
| `supply.vdd_min`, `supply.vdd_max` | 1.08, 1.2 | must equal the lowest and highest supply of the limits file's corners |
| `supply.vdd_nominal` | 1.2 | nominal supply |
| `bias.vcm` | 0.6 | common mode and virtual-ground reference in V |
| `bias.ibias_a` | 5e-6 | bias current into the cell, below the cell's current limit |
| `timing.gap_s`, `timing.comparator_margin_s` | 1e-9, 8e-9 | non-overlap gap and the time kept before the comparators sample |
| `budget.unit_cap_um`, `budget.units_per_cap` | 4.0, 4 | unit capacitor side and units in each of C1, C2 and C3 |
| `budget.wiring_cap_f` | 20e-15 | wiring estimate on vres |
| `budget.settle_fraction`, `budget.settle_share` | 1e-3, 0.75 | settling accuracy, and the share of the settling time left to linear settling |
| `budget.loop_gain_margin_db`, `budget.phase_margin_margin_deg` | 6.0, 5.0 | margins that the sizing keeps above the loop_gain and phase_margin rows |
| `budget.ota_offset_sigma`, `budget.comparator_offset_sigma`, `budget.injection_mean` | 1.5e-3, 1.2e-3, 1.0e-3 | the split of the threshold shift, from `unacyc offsets` |

The sizing reads its limits (settling time, loop gain, phase margin, supply current, corners) from `--limits`, by default `signoff/rsd_cell.limits.toml`. The sign-off judges every build against that file, which belongs to the 6-bit, 400 mVpp, 10 MHz specification `specs/rsd6_sg13g2.toml` and is locked. Another specification (for example `tests/cases/spec_fast.toml`, twice the clock and 300 mVpp) sizes and builds with `make build SPEC=FILE OUT=dir`, but its sign-off (`make signoff SPEC=FILE OUT=dir`) is still judged against the limits of the 6-bit, 10 MHz cell.

## Sign-off

`signoff run signoff/rsd_cell.toml` is the project's sign-off. Only a last line of SIGNOFF PASS means that the cell is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds what is not met yet, one row each with its reason. `make test` accepts PASS and OPEN.

## What the machine must provide

| tool | used here | if it is missing |
|---|---|---|
| ngspice 45 | tables, benches, sign-off | `.ci/run` installs Debian's ngspice, which is 44.2 in Debian 13, and warns because the project's figures were made with 45; the tools accept 44 or later |
| KLayout 0.30 and its Python module | layout generators, DRC | Debian's `klayout`; the Python module comes from PyPI |
| Magic 8.3 | extraction and DRC in the sign-off | Debian 13 has no package, so Magic must be built from its sources; `.ci/run` stops |
| Netgen 1.5 | LVS in the sign-off | Debian's `netgen-lvs` (1.5.133), linked as `netgen` inside the venv |
| IHP SG13G2 kit | models, rules, extraction | must be under `PDK_ROOT` (default `/opt/pdk`); `.ci/run` stops |
| `signoff` | the sign-off | comes with the machine image; `.ci/run` stops |

Simulations run with `PDK=ihp-sg13g2` and one thread each. The kit's `.spiceinit` is copied beside every deck.

## Python packages

Python 3.11 with numpy, scipy, optuna, klayout, pytest and pytest-xdist, all from PyPI. `.ci/run` creates a venv in `build/venv` with `--system-site-packages`, so packages that the machine already has are reused, and installs the six packages with pip. pip runs `rustc --version` for its user agent, and with an empty HOME rustup would then make a `.rustup` folder there, so `.ci/run` sets `RUSTUP_HOME` to `build/rustup`. unacyc itself is linked into the venv (a `.pth` file and an `unacyc` launcher), because an editable install would need the wheel package. Where wheel is present, `pip install -e .` gives the same command.

## Status

The cell is not signed off. Three blocks are sized, drawn and extracted: the integrator OTA, sc_core (the integrator's capacitor array and switches) and bootstrap_switch (T/H1's bootstrapped sampling switch and its pump). Their DRC, LVS and R-C extraction pass in the sign-off, the layout check passes on the OTA and sc_core, and the loop gain and phase margin rows hold at all five corners on the extracted OTA and sc_core. The track bandwidth row holds at all five corners on the extracted bootstrap_switch and sc_core (see `doc/bootstrap_switch.rst`). The project's gain-margin row is met on the same extracted blocks at all five corners, and the phase margin with 0.5° to spare at ss_cold. The settling row, judged on vres itself, is met at all five corners with 0.8 ns to spare at ss_hot, after the reset was made to open 2 ns before the end of phase 1 (see `doc/ota.rst` and `doc/sc_core.rst` for the figures and the runs that made them). The project's rows `doubling_gain_error` and `injection_shift` hold the doubling gain and the mean threshold shift of the extracted integrator at five corners; both are missed and listed (see `doc/sc_core.rst`). The time of each part of the CI against its budget is in `doc/ci_budget.rst`. The behavioural model, the threshold-shift split and the paper's arithmetic are in `doc/behaviour.rst` and `doc/paper.rst`. Every other block, row and view, and every failing case of our own, is listed in `signoff/pending` with its reason.
