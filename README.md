# Zirc

Zirc characterises IHP SG13G2 standard-cell drivers with a charge-based driver model. The model is fitted to the kit's low-voltage MOS devices and calibrated against ngspice transients of the cells' own netlists, and the Liberty tables come from the model. Each written arc is compared with ngspice on points that the calibration never saw, and the Liberty files are read back by OpenSTA and Yosys.

Today `make lib` characterises `sg13g2_inv_2`, `sg13g2_nand3_1`, `sg13g2_nor2_2`, `sg13g2_a21oi_1`, `sg13g2_buf_8` and `sg13g2_mux2_1` at all nine corners, and the Liberty holds each arc that passes its decision sample and its training points. `sg13g2_buf_8` and `sg13g2_mux2_1` are chains of two or three stages integrated as one system. Every cell is in the Liberty at every corner. `sg13g2_mux2_1` has its select arcs everywhere but its data arcs at two corners only, and some arcs of `sg13g2_nand3_1`, `sg13g2_nor2_2` and `sg13g2_a21oi_1` are left out too. `zirc nets` writes 32 RC nets of three families from the kit's wire data as detailed SPEF in `tests/cases/nets/`, reduces each to the O'Brien and Savarino pi, and writes that as reduced SPEF beside it. OpenSTA reads every file with every corner's Liberty (`doc/nets.rst`). The delay calculation, SDF and timed paths are planned in the same way. Everything not built and every arc left out stands in `signoff/pending`. The model is described in `doc/model.rst`, and the held-out results are in `reports/accuracy/heldout.md`.

## Prerequisites

- ngspice built with its shared library (`libngspice.so`, looked for in `/usr/local/lib` unless `ZIRC_LIBNGSPICE` names it)
- OpenSTA as `sta` and Yosys as `yosys`, both on `PATH`
- the IHP kit under `$PDK_ROOT/ihp-sg13g2` (the Makefile defaults `PDK_ROOT` to `/opt/pdk`)
- Python 3.11 with its venv module on `PATH` as `python3.11` (`.ci/run` installs Debian's `python3.11` and `python3.11-venv` where it is missing)
- the machine's `signoff` command, which judges every Liberty file and runs our accuracy gates

The Makefile makes the venv in `.venv` and installs the package with its test extra. It does this again only when `pyproject.toml` changes.

## Use

| command | what it does |
|---|---|
| `make lib` | the main job: device fits, characterisation and Liberty for every corner, on `JOBS` workers (default: `nproc`) |
| `make check` | `make lib`, then `zirc playback`, the tests, `signoff run signoff/zirc.toml` and the pending list |
| `make accuracy` | the model and the written tables against ngspice on every held-out point, not only the two samples |
| `zirc nets` | writes every generated net as detailed and reduced SPEF and Verilog into `tests/cases/nets/`, with its `README.md`; a rerun writes the same files |
| `zirc sta read PATH` | reads each SPEF under `PATH` with the Verilog beside it into OpenSTA, once with each corner's Liberty, and fails on any warning |
| `zirc sta hand-check LINE.spef --ohm R --ff C` | the resistance and wire capacitance of a uniform line with one sink as OpenSTA reads them, against hand values to 1% |
| `zirc sta pi NET.reduced.spef` | the pi of a reduced SPEF as Zirc wrote it and as `report_dcalc` of OpenSTA uses it, per output edge of the driver |
| `make clean` | removes `build/`, which holds the run cache too |

CI runs `.ci/run`, which installs any missing Debian package, Python 3.11 included, checks for the tools above and calls `make check`.

## Sign-off

Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` exits with 0, but it means that something failed and stands in `signoff/pending`, which `make check` prints. An arc, cell or corner that misses its bound is left out of the Liberty file and listed there by name. An accuracy gate itself is never listed, and `make check` fails if `signoff/pending` names one (`python -m zirc.pending` refuses every key on `arcs`, `reference`, `lock`, `faults` or `spec`, any glob, and any `zirc` key without an item).
