Made by `make accuracy` (zirc accuracy): the model against fresh ngspice runs at every held-out
point, the 38 grid points outside the training set and the 36 geometric midpoints.
A ratio is the error over the specification's bound (5% or 2 ps), so 1.0 is on the bound.
No calibration uses these points, but they were read when the device law gained its threshold knee
and DIBL terms (reports/devices.md), so they are not blind to that choice.

The two table columns come from the corner's written Liberty rather than the model. Its delay and
slew tables are interpolated at the same points, bilinearly as OpenSTA does, and each column gives
the worst ratio of delay or slew, first at the grid points and then at the midpoints. At the grid
points the tables hold the model's own values to six digits, so the midpoint column carries the
interpolation error. An arc left out of the Liberty has no tables, and its row says so.

| corner | arc/edge | points | delay median | delay worst | slew median | slew worst | worst | table grid worst | table mid worst |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_m40C | sg13g2_inv_2/A/fall | 74 | 0.08 | 0.38 | 0.03 | 0.37 | 0.38 | 0.38 | 0.65 |
| typ_1p20V_m40C | sg13g2_inv_2/A/rise | 74 | 0.10 | 0.26 | 0.05 | 0.23 | 0.26 | 0.26 | 0.57 |
| typ_1p20V_25C | sg13g2_inv_2/A/fall | 74 | 0.05 | 0.40 | 0.05 | 0.35 | 0.40 | 0.40 | 0.57 |
| typ_1p20V_25C | sg13g2_inv_2/A/rise | 74 | 0.05 | 0.11 | 0.06 | 0.17 | 0.17 | 0.15 | 0.50 |
| typ_1p20V_125C | sg13g2_inv_2/A/fall | 74 | 0.08 | 0.35 | 0.09 | 0.40 | 0.40 | 0.40 | 0.38 |
| typ_1p20V_125C | sg13g2_inv_2/A/rise | 74 | 0.05 | 0.16 | 0.07 | 0.14 | 0.16 | 0.14 | 0.44 |
| slow_1p08V_m40C | sg13g2_inv_2/A/fall | 74 | 0.03 | 0.42 | 0.04 | 0.65 | 0.65 | 0.45 | 0.89 |
| slow_1p08V_m40C | sg13g2_inv_2/A/rise | 74 | 0.11 | 0.19 | 0.10 | 0.48 | 0.48 | 0.47 | 0.51 |
| slow_1p08V_25C | sg13g2_inv_2/A/fall | 74 | 0.07 | 0.42 | 0.02 | 0.43 | 0.43 | 0.42 | 0.85 |
| slow_1p08V_25C | sg13g2_inv_2/A/rise | 74 | 0.08 | 0.26 | 0.07 | 0.29 | 0.29 | 0.29 | 0.57 |
| slow_1p08V_125C | sg13g2_inv_2/A/fall | 74 | 0.04 | 0.62 | 0.06 | 0.45 | 0.62 | 0.62 | 0.54 |
| slow_1p08V_125C | sg13g2_inv_2/A/rise | 74 | 0.04 | 0.17 | 0.08 | 0.29 | 0.29 | 0.29 | 0.50 |
| fast_1p32V_m40C | sg13g2_inv_2/A/fall | 74 | 0.04 | 0.20 | 0.06 | 0.26 | 0.26 | 0.26 | 0.53 |
| fast_1p32V_m40C | sg13g2_inv_2/A/rise | 74 | 0.04 | 0.14 | 0.05 | 0.13 | 0.14 | 0.13 | 0.48 |
| fast_1p32V_25C | sg13g2_inv_2/A/fall | 74 | 0.05 | 0.22 | 0.06 | 0.29 | 0.29 | 0.29 | 0.45 |
| fast_1p32V_25C | sg13g2_inv_2/A/rise | 74 | 0.05 | 0.18 | 0.07 | 0.11 | 0.18 | 0.12 | 0.44 |
| fast_1p32V_125C | sg13g2_inv_2/A/fall | 74 | 0.06 | 0.22 | 0.07 | 0.31 | 0.31 | 0.31 | 0.44 |
| fast_1p32V_125C | sg13g2_inv_2/A/rise | 74 | 0.04 | 0.23 | 0.05 | 0.14 | 0.23 | 0.20 | 0.46 |
