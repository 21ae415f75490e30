# Budget

Figures measured on 2026-12-20 on this machine (8 cores), with the engine as committed: one libngspice per worker, `set num_threads=1`, one model load per corner and cell, points run through `alterparam` and `reset`.

## Transient points

CPU seconds per transient point on one thread, from `taskset -c 7 .venv/bin/python scripts/budget_points.py`. Each cell runs the 11 training points of its first arc in both edges (22 points) at `typ_1p20V_25C`, with no cache. The run's step and stop time are sized from a rough 4 kohm driver, because the five cells without a model have no prediction yet. `sg13g2_inv_2` in `zirc lib`, sized from its own model, averaged 0.049 s over the 1,218 transients in the run cache.

| cell | arc | CPU s per point |
|---|---|---|
| sg13g2_inv_2 | A | 0.036 |
| sg13g2_buf_8 | A | 0.061 |
| sg13g2_nand3_1 | A (B=1, C=1) | 0.090 |
| sg13g2_nor2_2 | A (B=0) | 0.064 |
| sg13g2_a21oi_1 | A1 (A2=1, B1=0) | 0.090 |
| sg13g2_mux2_1 | A0 (A1=0, S=0) | 0.170 |

These are five to seven times below the plan's figures (0.25 s to 0.95 s), mainly because the maximum step follows the predicted output transition (a sixtieth of it).

## DC sweeps

A device sweep (VGS and VDS from 0 to VDD in 20 mV steps, one width and one VSB) took 0.063 s of CPU on average over 540 sweeps. A transfer curve of `sg13g2_inv_2` (1 mV steps) took 0.031 s. The 270 device sweeps of nine corners therefore cost about 17 CPU seconds, against 8 minutes in the plan.

## CI

`.ci/run` on a fresh clone of main with an empty HOME:

| cores | pip cache | `zirc lib` | tests | whole run |
|---|---|---|---|---|
| 2 (`taskset -c 0,1`) | empty | 148 s | 32 s | 5 min 03 s |
| 8 | warm | 93 s | 31 s | 3 min 38 s |

The 2-core run is of the commit that lists the written arcs by name, and the 8-core run of the commit before it, both on 2026-12-20. The first commit with the compiled stage kernel took 3 min 11 s on two cores; the stacked-stage kernel, whose compilation every worker repeats on a fresh clone, and the added tests account for the rest.

The whole run includes making the venv, the nine-corner characterisation of `sg13g2_inv_2` from an empty run cache, the tests and `signoff run signoff/zirc.toml` with its held-out bench at nine corners and the Miller fault. The 2-core run is far inside the 40 minutes that we plan for, so the held-out sample and the training set keep their planned sizes.

## Stacked cells

`zirc lib --jobs 6 --cell sg13g2_inv_2 --cell sg13g2_nand3_1 --cell sg13g2_nor2_2 --cell sg13g2_a21oi_1` took 28 minutes of wall time on six cores (102 CPU minutes) for nine corners, with the ngspice runs from an empty cache. Most of it is the calibration of the stacked stages, whose five-node integration costs far more than the inverter's one node, and the model comparisons that run in the main process. These cells are not in `make lib` yet (`signoff/pending`), so CI does not pay for them; before they join, the comparisons must move into the worker pool and the calibration be made cheaper.
