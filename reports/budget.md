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

These are five to seven times below the plan's figures (0.25 s to 0.95 s), mainly because the maximum step follows the predicted output transition (a sixtieth of it then, a thirtieth since commit 2c31902).

## DC sweeps

A device sweep (VGS and VDS from 0 to VDD in 20 mV steps, one width and one VSB) took 0.102 s of CPU on average over 270 sweeps, and a transfer curve of `sg13g2_inv_2` (1 mV steps) 0.040 s over 18. Both are the means of the CPU time that the pool stores with each result in the run cache (`build/cache/runs.sqlite`), after `taskset -c 2-7 make lib JOBS=6` from an empty build on 2026-12-20, while another `zirc lib` held the other two cores. The 270 device sweeps of nine corners therefore cost about 28 CPU seconds, against 8 minutes in the plan. The first landing's run gave 0.063 s and 0.031 s on a quieter machine.

## zirc lib

`zirc lib` for `sg13g2_inv_2` on 2 cores (`taskset -c 0,1 .venv/bin/zirc --jobs 2 lib`), each run from an empty `build/` (no device fits, no run cache), on 2026-12-20. Before is commit 1b0eaa3, after is the commit that moved the fixed costs out. Wall and CPU times are from `/usr/bin/time` and the shell's `time`, which count the worker processes.

| run | before: wall | before: CPU | after: wall | after: CPU |
|---|---|---|---|---|
| one corner (`--corner typ_1p20V_25C`) | 56.2 s | 62.7 s | 22.5 s | 37.8 s |
| nine corners | 249.5 s | 245.6 s | 130.4 s | 248.0 s |

Three fixed costs left the main job:
- The device playback now runs in `zirc playback`, which `make check` calls after `make lib`. On its own it took 9.0 s of wall time and 14.5 s of CPU on the same 2 cores.
- The Liberty tables of every corner are made in one pass of the worker pool, where the main process had made them one corner at a time.
- The shipped Liberty is parsed once per build for its header and axes (1.3 s a parse), which are kept in `build/kit/` and parsed again only when the file's digest changes. Every later process, the held-out benches and the fault runs included, reads the small file.

Before the change the nine-corner run used one core for 98% of its time. After it the CPU time is the same and the wall time is halved, so the gain is in parallel work and not in less work.

The model is still the dearer side. Simulating all 288 points of the `sg13g2_inv_2` tables at `typ_1p20V_25C` directly in ngspice took 14.1 s to 18.5 s of CPU over three runs on one worker with no cache (`taskset -c 2 .venv/bin/python scripts/direct_tables.py` on 2026-12-20, the 144 refined points of each edge, one transient for both delay and slew), against 37.8 s of CPU for `zirc lib` of the same corner from an empty build. This stands in `signoff/pending` as `todo:budget/model-cost`.

## Model work

CPU per evaluation point and per arc-edge of the driver model, from `taskset -c 5 .venv/bin/python scripts/bench_stage.py --before 17c60e4` on one core, at `typ_1p20V_25C`, with the model records of `make lib` and of `zirc lib --corner typ_1p20V_25C --cell sg13g2_nand3_1 --cell sg13g2_nor2_2 --cell sg13g2_a21oi_1`. Before is commit 17c60e4, with its fixed steps (300 over the ramp, 900 over the tail, four Newton iterations with a fresh Jacobian) and nested bisection for the input offsets. After is the coarse integration with moving steps (`doc/model.rst`). Each arc-edge is calibrated again on its 11 training records, its tables are made by `library.edge_tables` with refinement, and it is compared with ngspice on its training and decision records. After the change the integration check at the CI sample is counted as well.

A batch is the 49 grid points in one call. A single point is the fourth slew into the fourth load, repeated, and the first call on a stage also pays for its static solves (0.3 ms to 1.4 ms), which later calls with the same calibration find cached.

| cell | arc-edges | run | batch ms per point | first single point ms | single point ms | calibration s | tables s | model work s |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 2 | before | 3.2 (3.3) | 5.5 (5.7) | 5.3 (5.5) | 1.3 (1.3) | 2.2 (2.4) | 3.5 (3.7) |
| sg13g2_inv_2 | 2 | after | 0.24 (0.30) | 0.88 (1.16) | 0.36 (0.45) | 0.10 (0.11) | 0.11 (0.12) | 0.23 (0.25) |
| sg13g2_nand3_1 | 6 | before | 42 (85) | 1040 (2984) | 1004 (2843) | 42 (108) | 24 (45) | 68 (159) |
| sg13g2_nand3_1 | 6 | after | 0.56 (0.88) | 1.86 (2.61) | 0.77 (1.18) | 0.19 (0.30) | 0.31 (0.45) | 0.55 (0.81) |
| sg13g2_nor2_2 | 4 | before | 26 (31) | 105 (122) | 104 (118) | 12 (18) | 13 (13) | 25 (31) |
| sg13g2_nor2_2 | 4 | after | 0.45 (0.59) | 1.45 (1.69) | 0.65 (0.87) | 0.15 (0.18) | 0.23 (0.33) | 0.41 (0.54) |
| sg13g2_a21oi_1 | 10 | before | 25 (30) | 123 (174) | 125 (173) | 12 (16) | 14 (16) | 27 (32) |
| sg13g2_a21oi_1 | 10 | after | 0.53 (0.92) | 1.64 (2.55) | 0.72 (1.22) | 0.16 (0.26) | 0.30 (0.50) | 0.50 (0.82) |

Each figure is the mean over the cell's arc-edges, with the worst in parentheses. The comparisons took at most 0.02 s and the integration check at most 0.05 s of an arc-edge after the change. The model work of a stacked arc-edge is at most 0.82 s against the budget's 5 s, and an evaluation at most 0.92 ms a point in a batch and 1.22 ms for a single point. The first single point takes 2.0 ms to 2.6 ms on five stacked arc-edges, above the 2 ms a point: `sg13g2_nand3_1` from `B` and `sg13g2_a21oi_1` from `A2` in both edges, and `sg13g2_a21oi_1` from `A1` rising. These stages have two stack nodes where the others have one, and their static solves cost 0.9 ms to 1.4 ms.

The same script on commit 19102f2, with the stack terms and the injection in the stages (`taskset -c 0 .venv/bin/python scripts/bench_stage.py`, after the nine-corner run of the stacked cells), gave a model work of at most 0.58 s for a stacked arc-edge and 0.21 s for the inverter, at most 0.95 ms a point in a batch and 1.17 ms for a repeated single point. The first single point stayed above 2 ms on one arc-edge only, `sg13g2_a21oi_1` from `A2` falling (2.43 ms).

The same script on commit e8d3b1e (`taskset -c 7 .venv/bin/python scripts/bench_stage.py`, after `make lib` with `sg13g2_buf_8` in the library) gave the figures below for the two-stage chain and, for comparison, the worst one-stage arc-edge.

| cell | arc-edges | batch ms per point | first single point ms | single point ms | calibration s | tables s | model work s |
|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | 2 | 1.60 (1.62) | 3.22 (3.31) | 2.20 (2.29) | 0.56 (0.61) | 0.56 (0.66) | 1.18 (1.34) |
| one-stage cells | 22 | 0.18 to 0.62 (1.26) | 0.72 to 1.85 (2.90) | 0.30 to 0.78 (1.54) | 0.12 to 0.21 (0.38) | 0.15 to 0.34 (0.59) | 0.29 to 0.60 (1.00) |

The model work of a chain arc-edge is at most 1.34 s against the budget's 5 s. A chain integrates both stages at every step, so a point costs about three times a one-stage point, and a single point of `sg13g2_buf_8` is above the 2 ms a point (`todo:budget/first-point`).

With `sg13g2_mux2_1` in the library, the same script on commit d6792c2 (`taskset -c 0`, while `make accuracy` held the other cores, so the figures are CPU times under load) gave the figures below. The three-stage select arc from `S` with `A0=1, A1=0` is the dearest.

| corner | cell | arc-edges | batch ms per point | first single point ms | single point ms | calibration s | tables s | model work s |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_buf_8 | 2 | 1.11 (1.13) | 2.26 (2.47) | 1.45 (1.61) | 0.55 (0.65) | 0.70 (0.73) | 1.33 (1.39) |
| typ_1p20V_25C | sg13g2_mux2_1 | 12 | 3.55 (6.83) | 5.82 (10.06) | 3.86 (7.25) | 1.28 (2.05) | 1.37 (1.62) | 2.84 (3.91) |
| slow_1p08V_m40C | sg13g2_buf_8 | 2 | 1.13 (1.13) | 1.86 (1.94) | 1.44 (1.47) | 0.48 (0.50) | 0.60 (0.67) | 1.17 (1.27) |
| slow_1p08V_m40C | sg13g2_mux2_1 | 12 | 2.98 (8.43) | 4.11 (9.46) | 3.40 (8.81) | 1.15 (2.30) | 1.14 (2.30) | 2.47 (4.77) |

The model work of a chain arc-edge is at most 4.77 s (`sg13g2_mux2_1` from `S` rising at `slow_1p08V_m40C`), within the budget's 5 s but with little margin. A point of a three-stage chain costs up to 8.4 ms in a batch and 8.8 ms on its own, four times the 2 ms a point (`todo:budget/first-point`).

Before the change the input offsets were solved by nested bisection in every call, which cost 2.8 s a call on `sg13g2_nand3_1` from `B`, where both stacks carry nodes.

`zirc lib --corner typ_1p20V_25C` of `sg13g2_inv_2` from an empty build (no device fits, no run cache, no compiled kernels) took 39.1 s of CPU and 29.3 s of wall time on 2 cores (`taskset -c 5,6`, `--jobs 2`) after the change. With the compiled kernels kept it took 24.6 s, and one compilation of the kernels takes 14 s of CPU. The model work of the two arc-edges in it is about 0.5 s, so `todo:budget/model-cost` now stands on the ngspice runs and the compilation.

`zirc lib --corner typ_1p20V_25C` of the three stacked cells took 252 s of wall time on 3 cores before the change, 26 s of it in the phases of ngspice runs, and 19 s after it, 14 s of it in ngspice. The runs are sized from the model's prediction, so most of them missed the cache after the change.

## Deck loads

`zirc lib` prints the wall time of each phase. From an empty build on 2 cores (`taskset -c 6,7`, `--jobs 2`, the other six cores busy with other runs), commit 00e3152 gave the first column below, and commit b24be34, which makes the run pool anew every 40 decks a worker, the second (`taskset -c 4,5`), both on 2026-12-20.

| phase | 00e3152 | b24be34 |
|---|---|---|
| device fits | 59 s | 62 s |
| measurements (2224 decks) | 1472 s | 526 s |
| training transients | 338 s | 323 s |
| calibration | 104 s | 97 s |
| decision transients | 248 s | 242 s |
| Liberty tables | 46 s | 51 s |
| `zirc lib` | 2272 s | 1305 s |
| CPU of the whole process | 4437 s | 2469 s |

The measurement decks ran about 350 s of ngspice CPU, so most of the phase was spent loading decks. One libngspice loads each deck more slowly than the one before: with the kit's model library in it, a deck took 0.13 s of CPU to load first and 1.06 s after 400 loads, and `remcirc` did not stop the growth (`taskset -c 5 .venv/bin/python scripts/deck_loads.py`; a rerun on another core gave 0.20 s and 0.92 s). A worker loaded about 1100 measurement decks in a build. With fresh workers every 40 decks, 600 charge decks on 2 workers took 106 s against 199 s with one pool (20 decks: 113 s, 80 decks: 124 s; `taskset -c 4,5 .venv/bin/python scripts/pool_recycle.py N`, with N of 100000 for one pool, while other runs held the remaining cores). The transient phases load one deck per arc-edge and gained little.

## CI

`.ci/run` on a fresh clone of main with an empty HOME:

| cores | pip cache | `zirc lib` | tests | whole run |
|---|---|---|---|---|
| 2 (`taskset -c 0,1`) | empty | 148 s | 32 s | 5 min 03 s |
| 8 | warm | 93 s | 31 s | 3 min 38 s |
| 2 (`taskset -c 0,1`) | empty | 136 s | 34 s | 4 min 47 s |
| 2 (`taskset -c 0,1`) | empty | 95 s | 24 s | 4 min 12 s |
| 2 (`taskset -c 0,1`) | empty | 522 s | 27 s | 12 min 25 s |
| 2 (`taskset -c 0,1`) | empty | 721 s | 24 s | 16 min 37 s |
| 2 (`taskset -c 0,1`) | empty | 779 s | 31 s | 18 min 09 s |
| 2 (`taskset -c 0,1`) | empty | 2918 s | 59 s | 56 min 32 s |
| 2 (`taskset -c 0,1`) | empty | 2479 s | 91 s | 48 min 38 s |
| 2 (`taskset -c 0,1`) | empty | 1274 s | 134 s | 29 min 18 s |

The first two rows are of the first landing on 2026-12-20. The third is of commit 17c60e4 of the review repairs, the same day, with `zirc playback` as its own step of `make check` and 243 tests. The fourth is of commit 7ef55c0, with the coarse integration and the stack terms, and 288 tests. The fifth is of commit 5ba15b4, with `sg13g2_nor2_2` and `sg13g2_a21oi_1` in the library, and the sixth of commit 53ac68e, with `sg13g2_nand3_1` in it too (four cells at nine corners, 300 tests). The stacked cells cost most of `zirc lib` there, in their ngspice runs (measurements, training and decision transients) from an empty cache, where the model work is below a second an arc-edge. Signoff took about 6 minutes of the last run, its `arcs`, `logic` and held-out benches of four cells at nine corners and two planted faults.

The seventh row is of commit 65969cb, with `sg13g2_buf_8` in the library (five cells). The eighth is of commit d6792c2, with `sg13g2_mux2_1` too and the decision sample of eight points. That run shared the machine with a second CI run on two other cores for most of its time, and `zirc lib` took 49 minutes. A fresh build of that commit spent 1587 s of CPU in 7104 transients (0.22 s a point), 330 s in 2224 measurement runs, about 430 s in model work and about 0.12 s in loading each deck. The transients were the largest share, and their step was then a sixtieth of the predicted output slew over the whole run, so a slow input into a light load took thousands of steps. A thirtieth moved delays by under 0.9 ps and slews by under 0.11% on 28 points of four cells, and took the transient CPU of a fresh build from 1587 s to 846 s (0.12 s a point, ninth row, commit 2c31902, on a quiet machine). `zirc lib` still took 2479 s and the whole run 48 min 38 s, over the 40 minutes that we plan for and inside the 60 of CI (`todo:budget/ci-time`). Much of what is left is the 2224 measurement runs, each of which loads its own deck, and the model work of the chains, whose calibration integrates two or three stages at every trial. The model work of a chain arc-edge is within its 5 s, and it was not shrunk.

The tenth row is of commit e6fb6d9, with the run pool made anew every 40 decks a worker (Deck loads, above) and every cell in the Liberty at every corner. Its `zirc lib` printed 67 s of device fits, 591 s of measurements (2845 decks, with the new DC and stack node runs of the chains), 235 s of training transients, 132 s of calibration, 190 s of decision transients and 55 s of Liberty tables, and signoff took about 10 minutes (`logic` 97 s, `arcs` 103 s, `spec` 168 s, `faults` 131 s). The run is inside the 40 minutes that we plan for.

The whole run includes making the venv, the nine-corner characterisation of the cells of `make lib` from an empty run cache, the tests and `signoff run signoff/zirc.toml` with its held-out bench at nine corners and the Miller fault. The 2-core runs up to the seventh row and the tenth are inside the 40 minutes that we plan for. The eighth and ninth, with six cells and one pool a phase, are not. The samples and the training set keep their planned sizes in every run.

## Stacked cells

`zirc lib --jobs 6 --cell sg13g2_inv_2 --cell sg13g2_nand3_1 --cell sg13g2_nor2_2 --cell sg13g2_a21oi_1` took 28 minutes of wall time on six cores (102 CPU minutes) for nine corners, with the ngspice runs from an empty cache. Most of it is the calibration of the stacked stages, whose five-node integration costs far more than the inverter's one node, and the model comparisons that run in the main process. These cells are not in `make lib` yet (`signoff/pending`), so CI does not pay for them. Since then the comparisons and the calibration run in the worker pool and the model work of a stacked arc-edge is below 1 s (Model work, above).

With the stack terms of the node charge, the pin's own `C_M` and the injection, `zirc lib --jobs 6 --cell sg13g2_nand3_1 --cell sg13g2_nor2_2 --cell sg13g2_a21oi_1` took 123 s of wall time and 688 s of CPU for nine corners (180 arc-edges) on commit 19102f2, with the ngspice runs of `sg13g2_inv_2` in the cache and the rest new, on 2026-12-20 (shell `time`, 6 workers on 8 cores).
