Made by `make accuracy` (zirc accuracy): the model against fresh ngspice runs at every held-out
point, the 38 grid points outside the training set and the 36 geometric midpoints.
A ratio is the error over the specification's bound (5% or 2 ps), so 1.0 is on the bound.
No calibration uses these points, but they were read when the device law gained its threshold knee
and DIBL terms (reports/devices.md), so they are not blind to that choice. Six of them per arc-edge
form the decision sample, which zirc lib reads to choose the written arcs, and six others the CI
sample of the heldout_CELL gate (zirc/model/sample.py).

The two table columns come from the corner's written Liberty rather than the model. Its delay and
slew tables are interpolated at the same points, bilinearly as OpenSTA does, and each column gives
the worst ratio of delay or slew, first at the grid points and then at the midpoints. At the grid
points the tables hold the model's own values to six digits, so the midpoint column carries the
interpolation error. An arc left out of the Liberty has no tables, and its row says so.

| corner | arc/edge | points | delay median | delay worst | slew median | slew worst | worst | table grid worst | table mid worst |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_m40C | sg13g2_inv_2/A/fall | 74 | 0.08 | 0.39 | 0.04 | 0.33 | 0.39 | 0.39 | 0.65 |
| typ_1p20V_m40C | sg13g2_inv_2/A/rise | 74 | 0.09 | 0.25 | 0.06 | 0.23 | 0.25 | 0.25 | 0.57 |
| typ_1p20V_25C | sg13g2_inv_2/A/fall | 74 | 0.05 | 0.41 | 0.05 | 0.32 | 0.41 | 0.41 | 0.55 |
| typ_1p20V_25C | sg13g2_inv_2/A/rise | 74 | 0.04 | 0.15 | 0.07 | 0.18 | 0.18 | 0.16 | 0.51 |
| typ_1p20V_125C | sg13g2_inv_2/A/fall | 74 | 0.07 | 0.35 | 0.10 | 0.39 | 0.39 | 0.39 | 0.38 |
| typ_1p20V_125C | sg13g2_inv_2/A/rise | 74 | 0.04 | 0.14 | 0.08 | 0.15 | 0.15 | 0.14 | 0.45 |
| slow_1p08V_m40C | sg13g2_inv_2/A/fall | 74 | 0.04 | 0.41 | 0.04 | 0.60 | 0.60 | 0.43 | 0.85 |
| slow_1p08V_m40C | sg13g2_inv_2/A/rise | 74 | 0.10 | 0.17 | 0.10 | 0.54 | 0.54 | 0.49 | 0.54 |
| slow_1p08V_25C | sg13g2_inv_2/A/fall | 74 | 0.09 | 0.42 | 0.03 | 0.39 | 0.42 | 0.42 | 0.85 |
| slow_1p08V_25C | sg13g2_inv_2/A/rise | 74 | 0.07 | 0.26 | 0.08 | 0.31 | 0.31 | 0.31 | 0.58 |
| slow_1p08V_125C | sg13g2_inv_2/A/fall | 74 | 0.04 | 0.64 | 0.07 | 0.45 | 0.64 | 0.64 | 0.55 |
| slow_1p08V_125C | sg13g2_inv_2/A/rise | 74 | 0.03 | 0.19 | 0.09 | 0.31 | 0.31 | 0.30 | 0.50 |
| fast_1p32V_m40C | sg13g2_inv_2/A/fall | 74 | 0.04 | 0.20 | 0.06 | 0.23 | 0.23 | 0.23 | 0.51 |
| fast_1p32V_m40C | sg13g2_inv_2/A/rise | 74 | 0.03 | 0.12 | 0.05 | 0.12 | 0.12 | 0.12 | 0.48 |
| fast_1p32V_25C | sg13g2_inv_2/A/fall | 74 | 0.04 | 0.20 | 0.05 | 0.27 | 0.27 | 0.27 | 0.46 |
| fast_1p32V_25C | sg13g2_inv_2/A/rise | 74 | 0.04 | 0.15 | 0.07 | 0.12 | 0.15 | 0.12 | 0.45 |
| fast_1p32V_125C | sg13g2_inv_2/A/fall | 74 | 0.05 | 0.21 | 0.08 | 0.29 | 0.29 | 0.29 | 0.44 |
| fast_1p32V_125C | sg13g2_inv_2/A/rise | 74 | 0.03 | 0.20 | 0.06 | 0.15 | 0.20 | 0.19 | 0.45 |
