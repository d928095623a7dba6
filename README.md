# unacyc

unacyc sizes, draws and characterises one cell of a cyclic redundant-signed-digit ADC on IHP SG13G2. It reads a specification (`specs/rsd6_sg13g2.toml` by default, 6 bits, 400 mVpp, 10 MHz), builds gm/ID and switch tables from the kit's models, sizes the capacitors, switches and OTA, and writes the netlists and the GDS of every block. The cell is then signed off by the `signoff` command. The design notes are in `doc/`.

## Running

On a fresh machine, from the root of a clone:

    bash .ci/run                              # installs what is missing, then runs make test
    make test PYTHON=build/venv/bin/python    # later runs

`.ci/run` needs no standard input and works with an empty HOME. It prints the wall time of the install, the build, pytest and the sign-off, and then the open items of `signoff/pending`. It exits non-zero if the build or pytest fails, or if the sign-off ends in SIGNOFF FAIL or SIGNOFF ERROR.

| command | does |
|---|---|
| `make` or `make build` | tables, sizing record, netlists and GDS under `build/`, each rebuilt only when its inputs change |
| `make test` | the build, pytest, then `signoff run signoff/rsd_cell.toml` whole, with the time of each part |
| `make signoff` | the build if needed, then the sign-off alone |
| `make pytest` | pytest alone |

The Makefile takes `PYTHON` (default `python3`), `SPEC`, `OUT` (default `build`), `WORKERS` (simulator processes of the tables, default 2) and `JOBS` (cores given to the sign-off, default 2).

The same steps run from the command line, each with `--spec`, `--out` and `--workers`:

| verb | writes |
|---|---|
| `unacyc spec` | nothing; prints the checked values, the derived ones and the corners |
| `unacyc tables` | `build/tables/` |
| `unacyc size` | `build/sizing/record.json` |
| `unacyc netlist` | `build/netlist/`, the block subcircuits and the testbenches |
| `unacyc layout` | `build/gds/` |
| `unacyc build` | all of the above in order |

`python3 -m unacyc` is the same command. A bad specification stops every verb with a message that names the key.

## Sign-off

`signoff run signoff/rsd_cell.toml` is the project's sign-off. Only a last line of SIGNOFF PASS means that the cell is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds what is not met yet, one row each with its reason. `make test` accepts PASS and OPEN.

## What the machine must provide

| tool | used here | if it is missing |
|---|---|---|
| ngspice 45 | tables, benches, sign-off | `.ci/run` installs Debian's ngspice, which is 44.2 in Debian 13, and warns because the project's figures were made with 45 |
| KLayout 0.30 and its Python module | layout generators, DRC | Debian's `klayout`; the Python module comes from PyPI |
| Magic 8.3 | extraction and DRC in the sign-off | Debian 13 has no package, so Magic must be built from its sources; `.ci/run` stops |
| Netgen 1.5 | LVS in the sign-off | Debian's `netgen-lvs` (1.5.133), linked as `netgen` inside the venv |
| IHP SG13G2 kit | models, rules, extraction | must be under `PDK_ROOT` (default `/opt/pdk`); `.ci/run` stops |
| `signoff` | the sign-off | comes with the machine image; `.ci/run` stops |

Simulations run with `PDK=ihp-sg13g2` and one thread each. The kit's `.spiceinit` is copied beside every deck.

## Python packages

Python 3.11 with numpy, scipy, optuna, klayout and pytest, all from PyPI. `.ci/run` creates a venv in `build/venv` with `--system-site-packages`, so packages that the machine already has are reused, and installs the five packages with pip. unacyc itself is linked into the venv (a `.pth` file and an `unacyc` launcher), because an editable install would need the wheel package. Where wheel is present, `pip install -e .` gives the same command.

## Status

The integrator OTA is sized, drawn and signed off (DRC, LVS, extraction, and the loop gain and phase margin rows at all five corners after extraction); see `doc/ota.rst` for its figures and the run that made them. The other blocks are on `signoff/pending`.
