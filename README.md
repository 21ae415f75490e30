# Zirc

Zirc characterises IHP SG13G2 standard-cell drivers with a charge-based driver model. The model is fitted to the kit's low-voltage MOS devices and calibrated against ngspice transients of the cells' own netlists, and the Liberty tables come from the model. Those netlists are the kit's schematic SPICE netlists, which carry no wiring parasitics of the layout, and the tables and pin capacitances describe them. Against the cells' extracted layouts both the delays and the pin capacitances miss the bound of 5% or 2 ps, and no check of the project compares with the layouts. Each written arc is compared with ngspice on points that the calibration never saw, and the Liberty files are read back by OpenSTA and Yosys.

Today `make lib` characterises `sg13g2_inv_2`, `sg13g2_nand3_1`, `sg13g2_nor2_2`, `sg13g2_a21oi_1`, `sg13g2_buf_8` and `sg13g2_mux2_1` at all nine corners, and the Liberty holds each arc that passes its decision sample and its training points. `sg13g2_buf_8` and `sg13g2_mux2_1` are chains of two or three stages integrated as one system. Every cell is in the Liberty at every corner. `sg13g2_mux2_1` has its select arcs everywhere and its data arcs at eight corners, with the node of the branch that is not selected as a state of the chain kernel, and `sg13g2_a21oi_1` has `B1` with `A1=1, A2=0` at seven corners in the same way (`doc/model.rst`, Side nets). Some arcs of `sg13g2_nand3_1`, `sg13g2_nor2_2` and `sg13g2_a21oi_1` are left out, 39 arc-corners of 162 in all. `zirc nets` writes 32 RC nets of three families from the kit's wire data as detailed SPEF in `tests/cases/nets/`, reduces each to the O'Brien and Savarino pi, and writes that as reduced SPEF beside it. OpenSTA reads every file with every corner's Liberty (`doc/nets.rst`). `zirc dcalc` gives the driver-pin delay and slew of any net under four calculators (`doc/nets.rst`, Delay calculation), and `zirc bench nets` holds the ladder's pin and sink delay and slew and the Ceff pin delay to ngspice of the driver, the net and its sink cells on a sample of four nets at every corner (`reports/nets.md`). `zirc bench sta-nets` holds OpenSTA with the Zirc Liberty to the same runs, from the detailed and from the reduced SPEF. SDF and timed paths are planned in the same way. Everything not built and every arc left out stands in `signoff/pending`. The model is described in `doc/model.rst`, and the held-out results are in `reports/accuracy/heldout.md`.

## Prerequisites

- ngspice built with its shared library. Zirc loads the file that `ZIRC_LIBNGSPICE` names; without it, it looks for `libngspice.so` and then `libngspice.so.0` in `/usr/local/lib`, `/usr/lib/x86_64-linux-gnu` and `/usr/lib`, and last asks the system's library search (`ctypes.util.find_library("ngspice")`). A path that is missing or no shared library stops the run before any job with a message that names the variable and the path.
- OpenSTA as `sta` and Yosys as `yosys`, both on `PATH`
- the IHP kit under `$PDK_ROOT/ihp-sg13g2`. The Makefile defaults `PDK_ROOT` to `/opt/pdk` for its own targets only, so export `PDK_ROOT` in the shell before running `zirc` directly.
- Python 3.11 with its venv module on `PATH` as `python3.11` (`.ci/run` installs Debian's `python3.11` and `python3.11-venv` where it is missing)
- the machine's `signoff` command, which judges every Liberty file and runs our accuracy gates

`make .venv` makes the venv in `.venv` and installs the package with its test extra. Every other target does this first, and again only when `pyproject.toml` changes. The `zirc` command is then `.venv/bin/zirc` (or `.venv/bin/python -m zirc`), and each subcommand prints its options with `--help`.

## Use

| command | what it does |
|---|---|
| `make lib` | the main job: device fits, characterisation and Liberty for every corner, on `JOBS` workers (default: `nproc`) |
| `make check` | `make lib`, then `zirc playback`, the tests, `signoff run signoff/zirc.toml` and the pending list |
| `make accuracy` | the model and the written tables against ngspice on every held-out point, not only the two samples |
| `zirc nets` | writes every generated net as detailed SPEF and Verilog into `tests/cases/nets/`, with its `README.md`, and its reduced SPEF with the Tcl that gives OpenSTA the falling edge and min analysis, per corner with that corner's Liberty pins: the typical corner's beside the detailed file, the others under `build/nets/CORNER/`; it needs every corner's Liberty, and `make check` runs it after `make lib`; a rerun writes the same files |
| `zirc sta read PATH` | reads each SPEF under `PATH` with the Verilog beside it into OpenSTA, once with each corner's Liberty, and fails on any warning |
| `zirc sta hand-check LINE.spef --ohm R --ff C` | the resistance and wire capacitance of a uniform line with one sink as OpenSTA reads them, against hand values to 1% |
| `zirc sta pi NET.reduced.spef` | the pi of a reduced SPEF as Zirc wrote it and as `report_dcalc` of OpenSTA uses it, per output edge of the driver |
| `zirc dcalc NET.spef --driver CELL --corner C --slew S --calculator NAME` | the driver-pin delay and slew of a detailed SPEF net under the `lumped`, `ceff`, `pi` or `ladder` calculator, for both input edges unless `--edge` names one; under the `ladder` it also prints each sink's delay and slew, with D2M and PERI beside them; with `--sinks charged` the `ladder` and `pi` take each sink cell's charge through its input swing, as the nets bench does; it needs the model records from `make lib` |
| `zirc bench sta-nets --report` | OpenSTA with the Zirc Liberty on the CI sample of nets, from the detailed SPEF and from the reduced SPEF with its Tcl, against the same ngspice runs, pin and sink delay within 10% or 4 ps; `--net`, `--driver` and `--corner` as for `zirc bench nets`. Under signoff it is the bench of the `sta_nets_ratio` row |
| `zirc bench nets --report` | ngspice of the CI sample of nets at every corner (or those that `--corner` names) against the calculators; an unfiltered run of all nine writes `reports/nets.md`. `--net` and `--driver` run part of the sample. Under signoff, without `--report`, it is the bench of the `nets_ratio` row |
| `make clean` | removes `build/`, which holds the run cache too |

CI runs `.ci/run`, which installs any missing Debian package, Python 3.11 included, checks for the tools above and calls `make check`.

`zirc lib --cell CELL --corner CORNER` characterises some cells at some corners, each option repeated for more (`zirc lib --help` lists the six cells and nine corners). Where every cell of the library has a model at a corner, from this run or an earlier one, the full Liberty of that corner is written again. Otherwise the run writes a scoped Liberty of its own cells, `build/lib/CORNER/scoped/sg13g2_zirc_CORNER_CELL.lib`, whose library name says the same, and leaves the full Liberty as it was. A scoped run never rewrites the committed reports. Every run prints the path of each file that it wrote.

The `sta` commands read the Liberty files under `build/lib/`, so they need a `make lib` first.

## Outputs

| path | what it holds |
|---|---|
| `build/devices/CORNER.json` | the alpha-power fit of both devices at a corner |
| `build/model/CORNER/CELL.json` | the model record of a cell: every arc-edge's calibration and its training and decision figures |
| `build/model/misses.json` | every arc, cell or corner left out, with its measured error, which `zirc misses` holds to `signoff/pending` |
| `build/lib/CORNER/sg13g2_zirc_CORNER.lib` | the Liberty of a corner, which signoff reads, with `arcs.json` listing the arcs that it holds. A pin with several side states has a timing group with `when` for each, and its default group (no `when`) holds at each point the largest delay and the largest transition over those states, each taken on its own. OpenSTA takes the worst of the default and the conditional groups |
| `build/lib/CORNER/scoped/` | Liberty files of scoped runs |
| `build/cache/runs.sqlite` | the run cache |
| `lib/sg13g2_zirc_typ_1p20V_25C.lib` | the committed sample of the typical corner, copied from `build/lib/` by a full `make lib` and compared with the built file by signoff's `rebuilt` check |
| `reports/` | short committed reports, written only by runs of every corner and cell (`make lib`, `make check`, `make accuracy`) |

## Cache and reruns

Every ngspice result is stored in `build/cache/runs.sqlite` under the digest of its deck, the files that it includes and the ngspice version, one transaction a result. A rerun takes every unchanged run from the cache and simulates only what changed. A run stopped by Ctrl-C prints one line and keeps every result finished so far, and a killed run loses at most the runs that were under way, so the next run resumes where it stopped. The device fits stay in `build/devices/` and are redone only with `zirc lib --refit`, while the model calibration and the tables are computed again on each run. `make clean` removes `build/` with the cache.

When stderr is a terminal, each phase shows a progress bar. In a log (`zirc lib > log 2>&1`) each phase prints one line with its run count and its time.

## Run times

| run | wall time |
|---|---|
| `make lib JOBS=6` from an empty `build/` on an 8-core machine that was running tests beside it (commit 50c9e5a, 2026-12-20) | 950 s, of which the device fits took 44 s |
| `.ci/run` on 2 cores from a fresh clone (commit 12c9bff, 2026-12-20) | 26 min 51 s, of which `zirc lib` took 1166 s |
| `.ci/run` on 2 cores from a fresh clone (commit c7b8842, 2026-12-21; the code was no slower, see `todo:budget/ci-time`) | 56 min 16 s, of which `zirc lib` took 2478 s |
| `zirc --jobs 2 lib --cell sg13g2_inv_2 --corner typ_1p20V_25C` from an empty `build/` (commit 50c9e5a with the scoped Liberty, 2026-12-20) | 26 s |

## Sign-off

Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` exits with 0, but it means that something failed and stands in `signoff/pending`, which `make check` prints. An arc, cell or corner that misses its bound is left out of the Liberty file and listed there by name. An accuracy gate itself is never listed, and `make check` fails if `signoff/pending` names one (`python -m zirc.pending` refuses every key on `arcs`, `reference`, `lock`, `faults` or `spec`, any glob, and any `zirc` key without an item).
