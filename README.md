# Zirc

Zirc characterises six IHP SG13G2 standard-cell drivers with a charge-based analytical driver model. The model is fitted to the kit's low-voltage MOS devices and calibrated against ngspice transients of the cells' own netlists. From it we write NLDM Liberty for nine corners, reduced SPEF and SDF. Every figure is compared with ngspice on points that the fit never saw, and the views are read back by OpenSTA and Yosys.

## Prerequisites

- ngspice built with its shared library (`libngspice.so`, looked for in `/usr/local/lib` unless `ZIRC_LIBNGSPICE` names it)
- OpenSTA as `sta` and Yosys as `yosys`, both on `PATH`
- the IHP kit under `$PDK_ROOT/ihp-sg13g2` (the Makefile defaults `PDK_ROOT` to `/opt/pdk`)
- Python 3.11
- the machine's `signoff` command, which judges every Liberty file and runs our accuracy gates

The Makefile makes the venv in `.venv` and installs the package with its test extra. It does this again only when `pyproject.toml` changes.

## Use

| command | what it does |
|---|---|
| `make lib` | the main job: device fits, characterisation and Liberty for every corner, on `JOBS` workers (default: `nproc`) |
| `make check` | `make lib`, then the tests, then `signoff run signoff/zirc.toml`, then the pending list |
| `make accuracy` | the model against ngspice on every held-out point, not only the CI sample |
| `make clean` | removes `build/`, which holds the run cache too |

CI runs `.ci/run`, which installs any missing Debian package, checks for the tools above and calls `make check`.

## Sign-off

Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` exits with 0, but it means that something failed and stands in `signoff/pending`, which `make check` prints. An arc, cell or corner that misses its bound is left out of the Liberty file and listed there by name. An accuracy gate itself is never listed, and `make check` fails if `signoff/pending` names one.
