Made by `make accuracy` (zirc accuracy): the model against fresh ngspice runs at every held-out
point, the 38 grid points outside the training set and the 36 geometric midpoints.
A ratio is the error over the specification's bound (5% or 2 ps), so 1.0 is on the bound.
No calibration uses these points, but they were read when the device law gained its threshold knee
and DIBL terms (reports/devices.md), so they are not blind to that choice. Six of them per arc-edge
form the decision sample, which zirc lib reads to choose the written arcs, and six others the CI
sample of the heldout_CELL gate (zirc/flow/sample.py).

The two table columns come from the corner's written Liberty rather than the model. Its delay and
slew tables are interpolated at the same points, bilinearly as OpenSTA does, and each column gives
the worst ratio of delay or slew, first at the grid points and then at the midpoints. At the grid
points the tables hold the model's own values to six digits, so the midpoint column carries the
interpolation error. An arc left out of the Liberty has no tables, and its row says so.

| stages | arc-edges | in the Liberty | worst ratio median | worst ratio | arc-edges over 1.0 |
|---|---|---|---|---|---|
| 1 | 198 | 128 | 0.52 | 1.54 | 38 |
| 2 | 108 | 100 | 0.42 | 0.85 | 0 |
| 3 | 18 | 18 | 0.48 | 0.65 | 0 |

| corner | arc/edge | stages | points | delay median | delay worst | slew median | slew worst | worst | table grid worst | table mid worst |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_m40C | sg13g2_inv_2/A/fall | 1 | 74 | 0.08 | 0.39 | 0.04 | 0.34 | 0.39 | 0.39 | 0.65 |
| typ_1p20V_m40C | sg13g2_inv_2/A/rise | 1 | 74 | 0.09 | 0.25 | 0.07 | 0.23 | 0.25 | 0.25 | 0.58 |
| typ_1p20V_m40C | sg13g2_nand3_1/A_B1_C1/fall | 1 | 74 | 0.05 | 0.84 | 0.06 | 0.34 | 0.84 | 0.84 | 0.42 |
| typ_1p20V_m40C | sg13g2_nand3_1/A_B1_C1/rise | 1 | 74 | 0.11 | 0.48 | 0.05 | 0.33 | 0.48 | 0.48 | 0.60 |
| typ_1p20V_m40C | sg13g2_nand3_1/B_A1_C1/fall | 1 | 74 | 0.10 | 0.58 | 0.14 | 1.05 | 1.05 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_m40C | sg13g2_nand3_1/B_A1_C1/rise | 1 | 74 | 0.10 | 0.24 | 0.05 | 0.36 | 0.36 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_m40C | sg13g2_nand3_1/C_A1_B1/fall | 1 | 74 | 0.11 | 0.73 | 0.16 | 1.17 | 1.17 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_m40C | sg13g2_nand3_1/C_A1_B1/rise | 1 | 74 | 0.12 | 0.33 | 0.11 | 0.46 | 0.46 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_m40C | sg13g2_nor2_2/A_B0/fall | 1 | 74 | 0.06 | 0.40 | 0.05 | 0.43 | 0.43 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_m40C | sg13g2_nor2_2/A_B0/rise | 1 | 74 | 0.22 | 1.00 | 0.20 | 1.36 | 1.36 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_m40C | sg13g2_nor2_2/B_A0/fall | 1 | 74 | 0.11 | 0.32 | 0.07 | 0.35 | 0.35 | 0.34 | 0.67 |
| typ_1p20V_m40C | sg13g2_nor2_2/B_A0/rise | 1 | 74 | 0.02 | 0.12 | 0.04 | 0.26 | 0.26 | 0.26 | 0.49 |
| typ_1p20V_m40C | sg13g2_a21oi_1/A1_A21_B10/fall | 1 | 74 | 0.05 | 0.42 | 0.03 | 0.36 | 0.42 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_m40C | sg13g2_a21oi_1/A1_A21_B10/rise | 1 | 74 | 0.08 | 0.87 | 0.12 | 1.54 | 1.54 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_m40C | sg13g2_a21oi_1/A2_A11_B10/fall | 1 | 74 | 0.08 | 0.56 | 0.14 | 0.92 | 0.92 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_m40C | sg13g2_a21oi_1/A2_A11_B10/rise | 1 | 74 | 0.06 | 0.53 | 0.12 | 1.46 | 1.46 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_m40C | sg13g2_a21oi_1/B1_A10_A20/fall | 1 | 74 | 0.09 | 0.29 | 0.03 | 0.34 | 0.34 | 0.34 | 0.74 |
| typ_1p20V_m40C | sg13g2_a21oi_1/B1_A10_A20/rise | 1 | 74 | 0.06 | 0.21 | 0.01 | 0.25 | 0.25 | 0.25 | 0.49 |
| typ_1p20V_m40C | sg13g2_a21oi_1/B1_A10_A21/fall | 1 | 74 | 0.09 | 0.30 | 0.04 | 0.35 | 0.35 | 0.35 | 0.75 |
| typ_1p20V_m40C | sg13g2_a21oi_1/B1_A10_A21/rise | 1 | 74 | 0.01 | 0.12 | 0.03 | 0.20 | 0.20 | 0.20 | 0.60 |
| typ_1p20V_m40C | sg13g2_a21oi_1/B1_A11_A20/fall | 1 | 74 | 0.12 | 0.44 | 0.05 | 0.48 | 0.48 | 0.48 | 0.85 |
| typ_1p20V_m40C | sg13g2_a21oi_1/B1_A11_A20/rise | 1 | 74 | 0.06 | 0.79 | 0.04 | 0.61 | 0.79 | 0.79 | 0.40 |
| typ_1p20V_m40C | sg13g2_buf_8/A/fall | 2 | 74 | 0.10 | 0.19 | 0.11 | 0.49 | 0.49 | 0.49 | 0.41 |
| typ_1p20V_m40C | sg13g2_buf_8/A/rise | 2 | 74 | 0.04 | 0.20 | 0.07 | 0.23 | 0.23 | 0.17 | 0.49 |
| typ_1p20V_m40C | sg13g2_mux2_1/A0_A10_S0/fall | 2 | 74 | 0.06 | 0.29 | 0.07 | 0.51 | 0.51 | 0.29 | 0.53 |
| typ_1p20V_m40C | sg13g2_mux2_1/A0_A10_S0/rise | 2 | 74 | 0.05 | 0.23 | 0.08 | 0.27 | 0.27 | 0.27 | 0.36 |
| typ_1p20V_m40C | sg13g2_mux2_1/A0_A11_S0/fall | 2 | 74 | 0.10 | 0.23 | 0.10 | 0.36 | 0.36 | 0.36 | 0.29 |
| typ_1p20V_m40C | sg13g2_mux2_1/A0_A11_S0/rise | 2 | 74 | 0.05 | 0.15 | 0.07 | 0.36 | 0.36 | 0.27 | 0.39 |
| typ_1p20V_m40C | sg13g2_mux2_1/A1_A00_S1/fall | 2 | 74 | 0.06 | 0.28 | 0.07 | 0.50 | 0.50 | 0.28 | 0.52 |
| typ_1p20V_m40C | sg13g2_mux2_1/A1_A00_S1/rise | 2 | 74 | 0.06 | 0.20 | 0.08 | 0.27 | 0.27 | 0.27 | 0.36 |
| typ_1p20V_m40C | sg13g2_mux2_1/A1_A01_S1/fall | 2 | 74 | 0.10 | 0.21 | 0.10 | 0.37 | 0.37 | 0.37 | 0.30 |
| typ_1p20V_m40C | sg13g2_mux2_1/A1_A01_S1/rise | 2 | 74 | 0.05 | 0.15 | 0.07 | 0.36 | 0.36 | 0.29 | 0.40 |
| typ_1p20V_m40C | sg13g2_mux2_1/S_A00_A11/fall | 2 | 74 | 0.11 | 0.23 | 0.11 | 0.34 | 0.34 | 0.29 | 0.38 |
| typ_1p20V_m40C | sg13g2_mux2_1/S_A00_A11/rise | 2 | 74 | 0.06 | 0.22 | 0.08 | 0.47 | 0.47 | 0.31 | 0.44 |
| typ_1p20V_m40C | sg13g2_mux2_1/S_A01_A10/fall | 3 | 74 | 0.10 | 0.28 | 0.08 | 0.42 | 0.42 | 0.29 | 0.42 |
| typ_1p20V_m40C | sg13g2_mux2_1/S_A01_A10/rise | 3 | 74 | 0.11 | 0.30 | 0.08 | 0.50 | 0.50 | 0.30 | 0.50 |
| typ_1p20V_25C | sg13g2_inv_2/A/fall | 1 | 74 | 0.05 | 0.40 | 0.06 | 0.32 | 0.40 | 0.40 | 0.56 |
| typ_1p20V_25C | sg13g2_inv_2/A/rise | 1 | 74 | 0.05 | 0.16 | 0.08 | 0.18 | 0.18 | 0.16 | 0.51 |
| typ_1p20V_25C | sg13g2_nand3_1/A_B1_C1/fall | 1 | 74 | 0.09 | 1.02 | 0.06 | 0.53 | 1.02 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_25C | sg13g2_nand3_1/A_B1_C1/rise | 1 | 74 | 0.09 | 0.35 | 0.04 | 0.25 | 0.35 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_25C | sg13g2_nand3_1/B_A1_C1/fall | 1 | 74 | 0.12 | 0.48 | 0.16 | 0.95 | 0.95 | 0.95 | 0.61 |
| typ_1p20V_25C | sg13g2_nand3_1/B_A1_C1/rise | 1 | 74 | 0.06 | 0.14 | 0.05 | 0.19 | 0.19 | 0.19 | 0.45 |
| typ_1p20V_25C | sg13g2_nand3_1/C_A1_B1/fall | 1 | 74 | 0.13 | 0.64 | 0.17 | 1.06 | 1.06 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_25C | sg13g2_nand3_1/C_A1_B1/rise | 1 | 74 | 0.12 | 0.38 | 0.12 | 0.39 | 0.39 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_25C | sg13g2_nor2_2/A_B0/fall | 1 | 74 | 0.07 | 0.49 | 0.07 | 0.53 | 0.53 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_25C | sg13g2_nor2_2/A_B0/rise | 1 | 74 | 0.22 | 0.91 | 0.21 | 1.32 | 1.32 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_25C | sg13g2_nor2_2/B_A0/fall | 1 | 74 | 0.09 | 0.42 | 0.05 | 0.22 | 0.42 | 0.42 | 0.62 |
| typ_1p20V_25C | sg13g2_nor2_2/B_A0/rise | 1 | 74 | 0.02 | 0.17 | 0.03 | 0.42 | 0.42 | 0.42 | 0.48 |
| typ_1p20V_25C | sg13g2_a21oi_1/A1_A21_B10/fall | 1 | 74 | 0.05 | 0.52 | 0.04 | 0.49 | 0.52 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_25C | sg13g2_a21oi_1/A1_A21_B10/rise | 1 | 74 | 0.09 | 0.74 | 0.13 | 1.51 | 1.51 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_25C | sg13g2_a21oi_1/A2_A11_B10/fall | 1 | 74 | 0.10 | 0.52 | 0.16 | 0.85 | 0.85 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_25C | sg13g2_a21oi_1/A2_A11_B10/rise | 1 | 74 | 0.06 | 0.44 | 0.12 | 1.38 | 1.38 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_25C | sg13g2_a21oi_1/B1_A10_A20/fall | 1 | 74 | 0.09 | 0.34 | 0.04 | 0.20 | 0.34 | 0.34 | 0.61 |
| typ_1p20V_25C | sg13g2_a21oi_1/B1_A10_A20/rise | 1 | 74 | 0.03 | 0.10 | 0.02 | 0.20 | 0.20 | 0.20 | 0.44 |
| typ_1p20V_25C | sg13g2_a21oi_1/B1_A10_A21/fall | 1 | 74 | 0.09 | 0.36 | 0.03 | 0.21 | 0.36 | 0.36 | 0.62 |
| typ_1p20V_25C | sg13g2_a21oi_1/B1_A10_A21/rise | 1 | 74 | 0.02 | 0.20 | 0.03 | 0.38 | 0.38 | 0.38 | 0.46 |
| typ_1p20V_25C | sg13g2_a21oi_1/B1_A11_A20/fall | 1 | 74 | 0.13 | 0.35 | 0.06 | 0.32 | 0.35 | 0.34 | 0.70 |
| typ_1p20V_25C | sg13g2_a21oi_1/B1_A11_A20/rise | 1 | 74 | 0.08 | 0.90 | 0.03 | 0.79 | 0.90 | 0.90 | 0.45 |
| typ_1p20V_25C | sg13g2_buf_8/A/fall | 2 | 74 | 0.11 | 0.17 | 0.11 | 0.80 | 0.80 | 0.80 | 0.58 |
| typ_1p20V_25C | sg13g2_buf_8/A/rise | 2 | 74 | 0.04 | 0.18 | 0.08 | 0.22 | 0.22 | 0.19 | 0.44 |
| typ_1p20V_25C | sg13g2_mux2_1/A0_A10_S0/fall | 2 | 74 | 0.06 | 0.35 | 0.08 | 0.46 | 0.46 | 0.46 | 0.38 |
| typ_1p20V_25C | sg13g2_mux2_1/A0_A10_S0/rise | 2 | 74 | 0.05 | 0.29 | 0.08 | 0.36 | 0.36 | 0.36 | 0.35 |
| typ_1p20V_25C | sg13g2_mux2_1/A0_A11_S0/fall | 2 | 74 | 0.13 | 0.21 | 0.12 | 0.54 | 0.54 | 0.54 | 0.35 |
| typ_1p20V_25C | sg13g2_mux2_1/A0_A11_S0/rise | 2 | 74 | 0.05 | 0.11 | 0.06 | 0.22 | 0.22 | 0.12 | 0.25 |
| typ_1p20V_25C | sg13g2_mux2_1/A1_A00_S1/fall | 2 | 74 | 0.06 | 0.33 | 0.08 | 0.46 | 0.46 | 0.46 | 0.37 |
| typ_1p20V_25C | sg13g2_mux2_1/A1_A00_S1/rise | 2 | 74 | 0.05 | 0.26 | 0.08 | 0.35 | 0.35 | 0.35 | 0.35 |
| typ_1p20V_25C | sg13g2_mux2_1/A1_A01_S1/fall | 2 | 74 | 0.12 | 0.22 | 0.12 | 0.53 | 0.53 | 0.53 | 0.35 |
| typ_1p20V_25C | sg13g2_mux2_1/A1_A01_S1/rise | 2 | 74 | 0.05 | 0.13 | 0.06 | 0.22 | 0.22 | 0.14 | 0.26 |
| typ_1p20V_25C | sg13g2_mux2_1/S_A00_A11/fall | 2 | 74 | 0.10 | 0.23 | 0.10 | 0.27 | 0.27 | 0.25 | 0.27 |
| typ_1p20V_25C | sg13g2_mux2_1/S_A00_A11/rise | 2 | 74 | 0.04 | 0.23 | 0.07 | 0.41 | 0.41 | 0.28 | 0.38 |
| typ_1p20V_25C | sg13g2_mux2_1/S_A01_A10/fall | 3 | 74 | 0.10 | 0.27 | 0.08 | 0.40 | 0.40 | 0.27 | 0.40 |
| typ_1p20V_25C | sg13g2_mux2_1/S_A01_A10/rise | 3 | 74 | 0.10 | 0.27 | 0.07 | 0.51 | 0.51 | 0.28 | 0.51 |
| typ_1p20V_125C | sg13g2_inv_2/A/fall | 1 | 74 | 0.08 | 0.35 | 0.10 | 0.40 | 0.40 | 0.40 | 0.38 |
| typ_1p20V_125C | sg13g2_inv_2/A/rise | 1 | 74 | 0.03 | 0.14 | 0.08 | 0.15 | 0.15 | 0.14 | 0.46 |
| typ_1p20V_125C | sg13g2_nand3_1/A_B1_C1/fall | 1 | 74 | 0.14 | 1.34 | 0.06 | 0.90 | 1.34 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_125C | sg13g2_nand3_1/A_B1_C1/rise | 1 | 74 | 0.06 | 0.32 | 0.05 | 0.26 | 0.32 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_125C | sg13g2_nand3_1/B_A1_C1/fall | 1 | 74 | 0.12 | 0.35 | 0.13 | 0.54 | 0.54 | 0.54 | 0.34 |
| typ_1p20V_125C | sg13g2_nand3_1/B_A1_C1/rise | 1 | 74 | 0.07 | 0.19 | 0.06 | 0.17 | 0.19 | 0.19 | 0.40 |
| typ_1p20V_125C | sg13g2_nand3_1/C_A1_B1/fall | 1 | 74 | 0.13 | 0.47 | 0.14 | 0.77 | 0.77 | 0.77 | 0.54 |
| typ_1p20V_125C | sg13g2_nand3_1/C_A1_B1/rise | 1 | 74 | 0.10 | 0.36 | 0.13 | 0.40 | 0.40 | 0.40 | 0.30 |
| typ_1p20V_125C | sg13g2_nor2_2/A_B0/fall | 1 | 74 | 0.09 | 0.48 | 0.07 | 0.54 | 0.54 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_125C | sg13g2_nor2_2/A_B0/rise | 1 | 74 | 0.17 | 0.91 | 0.18 | 1.09 | 1.09 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_125C | sg13g2_nor2_2/B_A0/fall | 1 | 74 | 0.06 | 0.41 | 0.07 | 0.29 | 0.41 | 0.41 | 0.49 |
| typ_1p20V_125C | sg13g2_nor2_2/B_A0/rise | 1 | 74 | 0.07 | 0.18 | 0.05 | 0.50 | 0.50 | 0.50 | 0.49 |
| typ_1p20V_125C | sg13g2_a21oi_1/A1_A21_B10/fall | 1 | 74 | 0.09 | 0.78 | 0.04 | 0.73 | 0.78 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_125C | sg13g2_a21oi_1/A1_A21_B10/rise | 1 | 74 | 0.10 | 0.67 | 0.13 | 1.42 | 1.42 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_125C | sg13g2_a21oi_1/A2_A11_B10/fall | 1 | 74 | 0.07 | 0.32 | 0.15 | 0.61 | 0.61 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_125C | sg13g2_a21oi_1/A2_A11_B10/rise | 1 | 74 | 0.07 | 0.46 | 0.13 | 1.21 | 1.21 | left out of the Liberty | left out of the Liberty |
| typ_1p20V_125C | sg13g2_a21oi_1/B1_A10_A20/fall | 1 | 74 | 0.05 | 0.35 | 0.08 | 0.23 | 0.35 | 0.35 | 0.44 |
| typ_1p20V_125C | sg13g2_a21oi_1/B1_A10_A20/rise | 1 | 74 | 0.01 | 0.17 | 0.03 | 0.32 | 0.32 | 0.32 | 0.36 |
| typ_1p20V_125C | sg13g2_a21oi_1/B1_A10_A21/fall | 1 | 74 | 0.06 | 0.40 | 0.07 | 0.23 | 0.40 | 0.40 | 0.45 |
| typ_1p20V_125C | sg13g2_a21oi_1/B1_A10_A21/rise | 1 | 74 | 0.07 | 0.30 | 0.03 | 0.54 | 0.54 | 0.54 | 0.33 |
| typ_1p20V_125C | sg13g2_a21oi_1/B1_A11_A20/fall | 1 | 74 | 0.09 | 0.27 | 0.07 | 0.18 | 0.27 | 0.27 | 0.61 |
| typ_1p20V_125C | sg13g2_a21oi_1/B1_A11_A20/rise | 1 | 74 | 0.11 | 0.96 | 0.03 | 0.91 | 0.96 | 0.96 | 0.49 |
| typ_1p20V_125C | sg13g2_buf_8/A/fall | 2 | 74 | 0.08 | 0.37 | 0.09 | 0.76 | 0.76 | 0.76 | 0.76 |
| typ_1p20V_125C | sg13g2_buf_8/A/rise | 2 | 74 | 0.06 | 0.21 | 0.07 | 0.34 | 0.34 | 0.34 | 0.32 |
| typ_1p20V_125C | sg13g2_mux2_1/A0_A10_S0/fall | 2 | 74 | 0.11 | 0.52 | 0.07 | 0.53 | 0.53 | 0.53 | 0.21 |
| typ_1p20V_125C | sg13g2_mux2_1/A0_A10_S0/rise | 2 | 74 | 0.06 | 0.32 | 0.08 | 0.45 | 0.45 | 0.45 | 0.38 |
| typ_1p20V_125C | sg13g2_mux2_1/A0_A11_S0/fall | 2 | 74 | 0.13 | 0.34 | 0.11 | 0.62 | 0.62 | 0.62 | 0.40 |
| typ_1p20V_125C | sg13g2_mux2_1/A0_A11_S0/rise | 2 | 74 | 0.06 | 0.18 | 0.06 | 0.28 | 0.28 | 0.28 | 0.13 |
| typ_1p20V_125C | sg13g2_mux2_1/A1_A00_S1/fall | 2 | 74 | 0.10 | 0.49 | 0.07 | 0.53 | 0.53 | 0.53 | 0.21 |
| typ_1p20V_125C | sg13g2_mux2_1/A1_A00_S1/rise | 2 | 74 | 0.07 | 0.32 | 0.09 | 0.45 | 0.45 | 0.45 | 0.39 |
| typ_1p20V_125C | sg13g2_mux2_1/A1_A01_S1/fall | 2 | 74 | 0.13 | 0.35 | 0.11 | 0.61 | 0.61 | 0.61 | 0.39 |
| typ_1p20V_125C | sg13g2_mux2_1/A1_A01_S1/rise | 2 | 74 | 0.06 | 0.23 | 0.06 | 0.27 | 0.27 | 0.27 | 0.15 |
| typ_1p20V_125C | sg13g2_mux2_1/S_A00_A11/fall | 2 | 74 | 0.13 | 0.25 | 0.10 | 0.23 | 0.25 | 0.25 | 0.24 |
| typ_1p20V_125C | sg13g2_mux2_1/S_A00_A11/rise | 2 | 74 | 0.05 | 0.22 | 0.07 | 0.22 | 0.22 | 0.22 | 0.33 |
| typ_1p20V_125C | sg13g2_mux2_1/S_A01_A10/fall | 3 | 74 | 0.09 | 0.34 | 0.08 | 0.48 | 0.48 | 0.34 | 0.48 |
| typ_1p20V_125C | sg13g2_mux2_1/S_A01_A10/rise | 3 | 74 | 0.08 | 0.22 | 0.06 | 0.47 | 0.47 | 0.24 | 0.47 |
| slow_1p08V_m40C | sg13g2_inv_2/A/fall | 1 | 74 | 0.05 | 0.41 | 0.04 | 0.60 | 0.60 | 0.43 | 0.85 |
| slow_1p08V_m40C | sg13g2_inv_2/A/rise | 1 | 74 | 0.11 | 0.17 | 0.11 | 0.53 | 0.53 | 0.49 | 0.53 |
| slow_1p08V_m40C | sg13g2_nand3_1/A_B1_C1/fall | 1 | 74 | 0.03 | 0.26 | 0.02 | 0.35 | 0.35 | 0.26 | 0.35 |
| slow_1p08V_m40C | sg13g2_nand3_1/A_B1_C1/rise | 1 | 74 | 0.10 | 0.20 | 0.09 | 0.29 | 0.29 | 0.22 | 0.42 |
| slow_1p08V_m40C | sg13g2_nand3_1/B_A1_C1/fall | 1 | 74 | 0.06 | 0.56 | 0.08 | 1.09 | 1.09 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_m40C | sg13g2_nand3_1/B_A1_C1/rise | 1 | 74 | 0.10 | 0.15 | 0.09 | 0.42 | 0.42 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_m40C | sg13g2_nand3_1/C_A1_B1/fall | 1 | 74 | 0.09 | 0.67 | 0.07 | 1.32 | 1.32 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_m40C | sg13g2_nand3_1/C_A1_B1/rise | 1 | 74 | 0.15 | 1.21 | 0.17 | 1.08 | 1.21 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_m40C | sg13g2_nor2_2/A_B0/fall | 1 | 74 | 0.03 | 0.30 | 0.01 | 0.51 | 0.51 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_m40C | sg13g2_nor2_2/A_B0/rise | 1 | 74 | 0.09 | 0.67 | 0.07 | 1.28 | 1.28 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_m40C | sg13g2_nor2_2/B_A0/fall | 1 | 74 | 0.05 | 0.41 | 0.12 | 0.62 | 0.62 | 0.52 | 0.79 |
| slow_1p08V_m40C | sg13g2_nor2_2/B_A0/rise | 1 | 74 | 0.09 | 0.27 | 0.06 | 0.59 | 0.59 | 0.59 | 0.53 |
| slow_1p08V_m40C | sg13g2_a21oi_1/A1_A21_B10/fall | 1 | 74 | 0.05 | 0.55 | 0.02 | 0.26 | 0.55 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_m40C | sg13g2_a21oi_1/A1_A21_B10/rise | 1 | 74 | 0.04 | 0.47 | 0.04 | 1.22 | 1.22 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_m40C | sg13g2_a21oi_1/A2_A11_B10/fall | 1 | 74 | 0.04 | 0.48 | 0.06 | 1.04 | 1.04 | 1.04 | 0.79 |
| slow_1p08V_m40C | sg13g2_a21oi_1/A2_A11_B10/rise | 1 | 74 | 0.03 | 0.34 | 0.04 | 0.83 | 0.83 | 0.83 | 0.67 |
| slow_1p08V_m40C | sg13g2_a21oi_1/B1_A10_A20/fall | 1 | 74 | 0.03 | 0.33 | 0.05 | 0.53 | 0.53 | 0.48 | 0.70 |
| slow_1p08V_m40C | sg13g2_a21oi_1/B1_A10_A20/rise | 1 | 74 | 0.08 | 0.16 | 0.07 | 0.43 | 0.43 | 0.43 | 0.32 |
| slow_1p08V_m40C | sg13g2_a21oi_1/B1_A10_A21/fall | 1 | 74 | 0.03 | 0.33 | 0.05 | 0.54 | 0.54 | 0.49 | 0.71 |
| slow_1p08V_m40C | sg13g2_a21oi_1/B1_A10_A21/rise | 1 | 74 | 0.05 | 0.20 | 0.04 | 0.51 | 0.51 | 0.51 | 0.35 |
| slow_1p08V_m40C | sg13g2_a21oi_1/B1_A11_A20/fall | 1 | 74 | 0.05 | 0.40 | 0.04 | 0.83 | 0.83 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_m40C | sg13g2_a21oi_1/B1_A11_A20/rise | 1 | 74 | 0.08 | 0.86 | 0.04 | 0.88 | 0.88 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_m40C | sg13g2_buf_8/A/fall | 2 | 74 | 0.07 | 0.15 | 0.07 | 0.38 | 0.38 | 0.38 | 0.42 |
| slow_1p08V_m40C | sg13g2_buf_8/A/rise | 2 | 74 | 0.05 | 0.17 | 0.07 | 0.26 | 0.26 | 0.26 | 0.33 |
| slow_1p08V_m40C | sg13g2_mux2_1/A0_A10_S0/fall | 2 | 74 | 0.08 | 0.20 | 0.07 | 0.85 | 0.85 | 0.36 | 0.86 |
| slow_1p08V_m40C | sg13g2_mux2_1/A0_A10_S0/rise | 2 | 74 | 0.09 | 0.42 | 0.07 | 0.31 | 0.42 | 0.42 | 0.31 |
| slow_1p08V_m40C | sg13g2_mux2_1/A0_A11_S0/fall | 2 | 74 | 0.15 | 0.31 | 0.09 | 0.34 | 0.34 | 0.32 | 0.38 |
| slow_1p08V_m40C | sg13g2_mux2_1/A0_A11_S0/rise | 2 | 74 | 0.09 | 0.23 | 0.07 | 0.35 | 0.35 | 0.32 | 0.36 |
| slow_1p08V_m40C | sg13g2_mux2_1/A1_A00_S1/fall | 2 | 74 | 0.08 | 0.20 | 0.08 | 0.85 | 0.85 | 0.37 | 0.86 |
| slow_1p08V_m40C | sg13g2_mux2_1/A1_A00_S1/rise | 2 | 74 | 0.09 | 0.37 | 0.07 | 0.29 | 0.37 | 0.37 | 0.29 |
| slow_1p08V_m40C | sg13g2_mux2_1/A1_A01_S1/fall | 2 | 74 | 0.15 | 0.29 | 0.09 | 0.34 | 0.34 | 0.32 | 0.37 |
| slow_1p08V_m40C | sg13g2_mux2_1/A1_A01_S1/rise | 2 | 74 | 0.09 | 0.28 | 0.07 | 0.36 | 0.36 | 0.35 | 0.37 |
| slow_1p08V_m40C | sg13g2_mux2_1/S_A00_A11/fall | 2 | 74 | 0.07 | 0.45 | 0.05 | 0.36 | 0.45 | 0.45 | 0.47 |
| slow_1p08V_m40C | sg13g2_mux2_1/S_A00_A11/rise | 2 | 74 | 0.06 | 0.51 | 0.07 | 0.47 | 0.51 | 0.51 | 0.47 |
| slow_1p08V_m40C | sg13g2_mux2_1/S_A01_A10/fall | 3 | 74 | 0.11 | 0.26 | 0.05 | 0.39 | 0.39 | 0.26 | 0.39 |
| slow_1p08V_m40C | sg13g2_mux2_1/S_A01_A10/rise | 3 | 74 | 0.13 | 0.21 | 0.07 | 0.35 | 0.35 | 0.27 | 0.35 |
| slow_1p08V_25C | sg13g2_inv_2/A/fall | 1 | 74 | 0.10 | 0.42 | 0.03 | 0.40 | 0.42 | 0.42 | 0.86 |
| slow_1p08V_25C | sg13g2_inv_2/A/rise | 1 | 74 | 0.08 | 0.26 | 0.09 | 0.31 | 0.31 | 0.31 | 0.58 |
| slow_1p08V_25C | sg13g2_nand3_1/A_B1_C1/fall | 1 | 74 | 0.04 | 0.67 | 0.04 | 0.25 | 0.67 | 0.67 | 0.26 |
| slow_1p08V_25C | sg13g2_nand3_1/A_B1_C1/rise | 1 | 74 | 0.08 | 0.31 | 0.07 | 0.18 | 0.31 | 0.31 | 0.53 |
| slow_1p08V_25C | sg13g2_nand3_1/B_A1_C1/fall | 1 | 74 | 0.08 | 0.54 | 0.10 | 1.00 | 1.00 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_25C | sg13g2_nand3_1/B_A1_C1/rise | 1 | 74 | 0.07 | 0.15 | 0.07 | 0.30 | 0.30 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_25C | sg13g2_nand3_1/C_A1_B1/fall | 1 | 74 | 0.12 | 0.74 | 0.11 | 1.45 | 1.45 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_25C | sg13g2_nand3_1/C_A1_B1/rise | 1 | 74 | 0.13 | 0.99 | 0.13 | 0.92 | 0.99 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_25C | sg13g2_nor2_2/A_B0/fall | 1 | 74 | 0.06 | 0.42 | 0.03 | 0.44 | 0.44 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_25C | sg13g2_nor2_2/A_B0/rise | 1 | 74 | 0.11 | 0.74 | 0.10 | 1.46 | 1.46 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_25C | sg13g2_nor2_2/B_A0/fall | 1 | 74 | 0.13 | 0.38 | 0.10 | 0.49 | 0.49 | 0.49 | 0.78 |
| slow_1p08V_25C | sg13g2_nor2_2/B_A0/rise | 1 | 74 | 0.01 | 0.31 | 0.04 | 0.46 | 0.46 | 0.46 | 0.49 |
| slow_1p08V_25C | sg13g2_a21oi_1/A1_A21_B10/fall | 1 | 74 | 0.03 | 0.55 | 0.01 | 0.41 | 0.55 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_25C | sg13g2_a21oi_1/A1_A21_B10/rise | 1 | 74 | 0.06 | 0.64 | 0.07 | 1.35 | 1.35 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_25C | sg13g2_a21oi_1/A2_A11_B10/fall | 1 | 74 | 0.07 | 0.54 | 0.09 | 1.01 | 1.01 | 1.01 | 0.79 |
| slow_1p08V_25C | sg13g2_a21oi_1/A2_A11_B10/rise | 1 | 74 | 0.04 | 0.47 | 0.07 | 0.94 | 0.94 | 0.94 | 0.76 |
| slow_1p08V_25C | sg13g2_a21oi_1/B1_A10_A20/fall | 1 | 74 | 0.09 | 0.37 | 0.03 | 0.46 | 0.46 | 0.37 | 0.80 |
| slow_1p08V_25C | sg13g2_a21oi_1/B1_A10_A20/rise | 1 | 74 | 0.05 | 0.17 | 0.04 | 0.23 | 0.23 | 0.23 | 0.30 |
| slow_1p08V_25C | sg13g2_a21oi_1/B1_A10_A21/fall | 1 | 74 | 0.09 | 0.36 | 0.03 | 0.47 | 0.47 | 0.38 | 0.80 |
| slow_1p08V_25C | sg13g2_a21oi_1/B1_A10_A21/rise | 1 | 74 | 0.01 | 0.21 | 0.01 | 0.37 | 0.37 | 0.37 | 0.26 |
| slow_1p08V_25C | sg13g2_a21oi_1/B1_A11_A20/fall | 1 | 74 | 0.09 | 0.44 | 0.02 | 0.64 | 0.64 | 0.64 | 0.85 |
| slow_1p08V_25C | sg13g2_a21oi_1/B1_A11_A20/rise | 1 | 74 | 0.06 | 0.88 | 0.02 | 0.79 | 0.88 | 0.88 | 0.39 |
| slow_1p08V_25C | sg13g2_buf_8/A/fall | 2 | 74 | 0.05 | 0.21 | 0.08 | 0.40 | 0.40 | 0.28 | 0.40 |
| slow_1p08V_25C | sg13g2_buf_8/A/rise | 2 | 74 | 0.06 | 0.20 | 0.06 | 0.39 | 0.39 | 0.23 | 0.39 |
| slow_1p08V_25C | sg13g2_mux2_1/A0_A10_S0/fall | 2 | 74 | 0.10 | 0.24 | 0.07 | 0.67 | 0.67 | 0.24 | 0.67 |
| slow_1p08V_25C | sg13g2_mux2_1/A0_A10_S0/rise | 2 | 74 | 0.06 | 0.29 | 0.05 | 0.47 | 0.47 | 0.29 | 0.47 |
| slow_1p08V_25C | sg13g2_mux2_1/A0_A11_S0/fall | 2 | 74 | 0.11 | 0.30 | 0.09 | 0.38 | 0.38 | 0.30 | 0.38 |
| slow_1p08V_25C | sg13g2_mux2_1/A0_A11_S0/rise | 2 | 74 | 0.08 | 0.15 | 0.06 | 0.41 | 0.41 | 0.24 | 0.41 |
| slow_1p08V_25C | sg13g2_mux2_1/A1_A00_S1/fall | 2 | 74 | 0.10 | 0.24 | 0.07 | 0.66 | 0.66 | 0.24 | 0.67 |
| slow_1p08V_25C | sg13g2_mux2_1/A1_A00_S1/rise | 2 | 74 | 0.07 | 0.27 | 0.06 | 0.45 | 0.45 | 0.27 | 0.45 |
| slow_1p08V_25C | sg13g2_mux2_1/A1_A01_S1/fall | 2 | 74 | 0.10 | 0.29 | 0.09 | 0.38 | 0.38 | 0.31 | 0.38 |
| slow_1p08V_25C | sg13g2_mux2_1/A1_A01_S1/rise | 2 | 74 | 0.08 | 0.15 | 0.06 | 0.38 | 0.38 | 0.28 | 0.38 |
| slow_1p08V_25C | sg13g2_mux2_1/S_A00_A11/fall | 2 | 74 | 0.11 | 0.31 | 0.06 | 0.54 | 0.54 | 0.54 | 0.43 |
| slow_1p08V_25C | sg13g2_mux2_1/S_A00_A11/rise | 2 | 74 | 0.08 | 0.31 | 0.05 | 0.49 | 0.49 | 0.49 | 0.44 |
| slow_1p08V_25C | sg13g2_mux2_1/S_A01_A10/fall | 3 | 74 | 0.08 | 0.22 | 0.07 | 0.38 | 0.38 | 0.22 | 0.38 |
| slow_1p08V_25C | sg13g2_mux2_1/S_A01_A10/rise | 3 | 74 | 0.09 | 0.29 | 0.06 | 0.40 | 0.40 | 0.29 | 0.40 |
| slow_1p08V_125C | sg13g2_inv_2/A/fall | 1 | 74 | 0.04 | 0.63 | 0.07 | 0.45 | 0.63 | 0.63 | 0.55 |
| slow_1p08V_125C | sg13g2_inv_2/A/rise | 1 | 74 | 0.03 | 0.18 | 0.09 | 0.31 | 0.31 | 0.30 | 0.51 |
| slow_1p08V_125C | sg13g2_nand3_1/A_B1_C1/fall | 1 | 74 | 0.08 | 1.15 | 0.05 | 0.67 | 1.15 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_125C | sg13g2_nand3_1/A_B1_C1/rise | 1 | 74 | 0.06 | 0.19 | 0.07 | 0.17 | 0.19 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_125C | sg13g2_nand3_1/B_A1_C1/fall | 1 | 74 | 0.12 | 0.33 | 0.12 | 0.55 | 0.55 | 0.55 | 0.45 |
| slow_1p08V_125C | sg13g2_nand3_1/B_A1_C1/rise | 1 | 74 | 0.04 | 0.16 | 0.08 | 0.56 | 0.56 | 0.56 | 0.39 |
| slow_1p08V_125C | sg13g2_nand3_1/C_A1_B1/fall | 1 | 74 | 0.15 | 0.54 | 0.14 | 1.23 | 1.23 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_125C | sg13g2_nand3_1/C_A1_B1/rise | 1 | 74 | 0.13 | 0.88 | 0.12 | 1.14 | 1.14 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_125C | sg13g2_nor2_2/A_B0/fall | 1 | 74 | 0.08 | 0.67 | 0.05 | 0.58 | 0.67 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_125C | sg13g2_nor2_2/A_B0/rise | 1 | 74 | 0.11 | 0.63 | 0.12 | 1.31 | 1.31 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_125C | sg13g2_nor2_2/B_A0/fall | 1 | 74 | 0.08 | 0.53 | 0.05 | 0.27 | 0.53 | 0.53 | 0.59 |
| slow_1p08V_125C | sg13g2_nor2_2/B_A0/rise | 1 | 74 | 0.03 | 0.45 | 0.05 | 0.66 | 0.66 | 0.66 | 0.46 |
| slow_1p08V_125C | sg13g2_a21oi_1/A1_A21_B10/fall | 1 | 74 | 0.05 | 0.91 | 0.03 | 0.85 | 0.91 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_125C | sg13g2_a21oi_1/A1_A21_B10/rise | 1 | 74 | 0.07 | 0.55 | 0.09 | 1.22 | 1.22 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_125C | sg13g2_a21oi_1/A2_A11_B10/fall | 1 | 74 | 0.08 | 0.38 | 0.11 | 0.62 | 0.62 | 0.62 | 0.60 |
| slow_1p08V_125C | sg13g2_a21oi_1/A2_A11_B10/rise | 1 | 74 | 0.05 | 0.36 | 0.08 | 0.72 | 0.72 | 0.72 | 0.57 |
| slow_1p08V_125C | sg13g2_a21oi_1/B1_A10_A20/fall | 1 | 74 | 0.07 | 0.46 | 0.07 | 0.29 | 0.46 | 0.46 | 0.62 |
| slow_1p08V_125C | sg13g2_a21oi_1/B1_A10_A20/rise | 1 | 74 | 0.02 | 0.39 | 0.04 | 0.46 | 0.46 | 0.46 | 0.37 |
| slow_1p08V_125C | sg13g2_a21oi_1/B1_A10_A21/fall | 1 | 74 | 0.08 | 0.50 | 0.06 | 0.27 | 0.50 | 0.50 | 0.60 |
| slow_1p08V_125C | sg13g2_a21oi_1/B1_A10_A21/rise | 1 | 74 | 0.03 | 0.42 | 0.02 | 0.59 | 0.59 | 0.59 | 0.33 |
| slow_1p08V_125C | sg13g2_a21oi_1/B1_A11_A20/fall | 1 | 74 | 0.08 | 0.35 | 0.07 | 0.35 | 0.35 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_125C | sg13g2_a21oi_1/B1_A11_A20/rise | 1 | 74 | 0.06 | 1.04 | 0.03 | 0.92 | 1.04 | left out of the Liberty | left out of the Liberty |
| slow_1p08V_125C | sg13g2_buf_8/A/fall | 2 | 74 | 0.15 | 0.23 | 0.11 | 0.69 | 0.69 | 0.69 | 0.57 |
| slow_1p08V_125C | sg13g2_buf_8/A/rise | 2 | 74 | 0.05 | 0.16 | 0.07 | 0.34 | 0.34 | 0.32 | 0.34 |
| slow_1p08V_125C | sg13g2_mux2_1/A0_A10_S0/fall | 2 | 74 | 0.09 | 0.41 | 0.08 | 0.62 | 0.62 | 0.47 | 0.62 |
| slow_1p08V_125C | sg13g2_mux2_1/A0_A10_S0/rise | 2 | 74 | 0.06 | 0.13 | 0.07 | 0.20 | 0.20 | 0.20 | 0.20 |
| slow_1p08V_125C | sg13g2_mux2_1/A0_A11_S0/fall | 2 | 74 | 0.15 | 0.31 | 0.10 | 0.27 | 0.31 | 0.31 | 0.31 |
| slow_1p08V_125C | sg13g2_mux2_1/A0_A11_S0/rise | 2 | 74 | 0.06 | 0.18 | 0.07 | 0.25 | 0.25 | 0.25 | 0.19 |
| slow_1p08V_125C | sg13g2_mux2_1/A1_A00_S1/fall | 2 | 74 | 0.09 | 0.39 | 0.08 | 0.63 | 0.63 | 0.47 | 0.63 |
| slow_1p08V_125C | sg13g2_mux2_1/A1_A00_S1/rise | 2 | 74 | 0.07 | 0.16 | 0.07 | 0.22 | 0.22 | 0.20 | 0.23 |
| slow_1p08V_125C | sg13g2_mux2_1/A1_A01_S1/fall | 2 | 74 | 0.15 | 0.30 | 0.10 | 0.25 | 0.30 | 0.30 | 0.30 |
| slow_1p08V_125C | sg13g2_mux2_1/A1_A01_S1/rise | 2 | 74 | 0.06 | 0.19 | 0.07 | 0.24 | 0.24 | 0.24 | 0.18 |
| slow_1p08V_125C | sg13g2_mux2_1/S_A00_A11/fall | 2 | 74 | 0.12 | 0.25 | 0.09 | 0.51 | 0.51 | 0.51 | 0.40 |
| slow_1p08V_125C | sg13g2_mux2_1/S_A00_A11/rise | 2 | 74 | 0.08 | 0.21 | 0.06 | 0.48 | 0.48 | 0.48 | 0.45 |
| slow_1p08V_125C | sg13g2_mux2_1/S_A01_A10/fall | 3 | 74 | 0.11 | 0.24 | 0.09 | 0.35 | 0.35 | 0.24 | 0.35 |
| slow_1p08V_125C | sg13g2_mux2_1/S_A01_A10/rise | 3 | 74 | 0.10 | 0.24 | 0.07 | 0.41 | 0.41 | 0.24 | 0.41 |
| fast_1p32V_m40C | sg13g2_inv_2/A/fall | 1 | 74 | 0.04 | 0.19 | 0.06 | 0.25 | 0.25 | 0.25 | 0.52 |
| fast_1p32V_m40C | sg13g2_inv_2/A/rise | 1 | 74 | 0.03 | 0.15 | 0.05 | 0.12 | 0.15 | 0.15 | 0.49 |
| fast_1p32V_m40C | sg13g2_nand3_1/A_B1_C1/fall | 1 | 74 | 0.13 | 0.80 | 0.04 | 0.44 | 0.80 | 0.80 | 0.44 |
| fast_1p32V_m40C | sg13g2_nand3_1/A_B1_C1/rise | 1 | 74 | 0.09 | 0.38 | 0.02 | 0.30 | 0.38 | 0.38 | 0.58 |
| fast_1p32V_m40C | sg13g2_nand3_1/B_A1_C1/fall | 1 | 74 | 0.12 | 0.36 | 0.16 | 0.67 | 0.67 | 0.67 | 0.62 |
| fast_1p32V_m40C | sg13g2_nand3_1/B_A1_C1/rise | 1 | 74 | 0.08 | 0.28 | 0.05 | 0.27 | 0.28 | 0.28 | 0.44 |
| fast_1p32V_m40C | sg13g2_nand3_1/C_A1_B1/fall | 1 | 74 | 0.14 | 0.47 | 0.16 | 0.89 | 0.89 | 0.89 | 0.78 |
| fast_1p32V_m40C | sg13g2_nand3_1/C_A1_B1/rise | 1 | 74 | 0.13 | 0.30 | 0.12 | 0.38 | 0.38 | 0.38 | 0.57 |
| fast_1p32V_m40C | sg13g2_nor2_2/A_B0/fall | 1 | 74 | 0.07 | 0.24 | 0.13 | 0.41 | 0.41 | 0.41 | 0.62 |
| fast_1p32V_m40C | sg13g2_nor2_2/A_B0/rise | 1 | 74 | 0.23 | 0.97 | 0.20 | 0.75 | 0.97 | 0.97 | 0.85 |
| fast_1p32V_m40C | sg13g2_nor2_2/B_A0/fall | 1 | 74 | 0.04 | 0.17 | 0.06 | 0.22 | 0.22 | 0.22 | 0.53 |
| fast_1p32V_m40C | sg13g2_nor2_2/B_A0/rise | 1 | 74 | 0.04 | 0.13 | 0.03 | 0.32 | 0.32 | 0.32 | 0.43 |
| fast_1p32V_m40C | sg13g2_a21oi_1/A1_A21_B10/fall | 1 | 74 | 0.08 | 0.21 | 0.05 | 0.23 | 0.23 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_a21oi_1/A1_A21_B10/rise | 1 | 74 | 0.13 | 0.82 | 0.17 | 1.12 | 1.12 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_a21oi_1/A2_A11_B10/fall | 1 | 74 | 0.09 | 0.50 | 0.22 | 0.86 | 0.86 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_a21oi_1/A2_A11_B10/rise | 1 | 74 | 0.08 | 0.66 | 0.17 | 1.16 | 1.16 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_a21oi_1/B1_A10_A20/fall | 1 | 74 | 0.07 | 0.19 | 0.04 | 0.20 | 0.20 | 0.20 | 0.54 |
| fast_1p32V_m40C | sg13g2_a21oi_1/B1_A10_A20/rise | 1 | 74 | 0.02 | 0.10 | 0.04 | 0.18 | 0.18 | 0.18 | 0.43 |
| fast_1p32V_m40C | sg13g2_a21oi_1/B1_A10_A21/fall | 1 | 74 | 0.08 | 0.16 | 0.04 | 0.23 | 0.23 | 0.23 | 0.56 |
| fast_1p32V_m40C | sg13g2_a21oi_1/B1_A10_A21/rise | 1 | 74 | 0.05 | 0.12 | 0.02 | 0.33 | 0.33 | 0.33 | 0.38 |
| fast_1p32V_m40C | sg13g2_a21oi_1/B1_A11_A20/fall | 1 | 74 | 0.18 | 0.56 | 0.07 | 0.46 | 0.56 | 0.56 | 0.83 |
| fast_1p32V_m40C | sg13g2_a21oi_1/B1_A11_A20/rise | 1 | 74 | 0.10 | 0.61 | 0.03 | 0.62 | 0.62 | 0.62 | 0.46 |
| fast_1p32V_m40C | sg13g2_buf_8/A/fall | 2 | 74 | 0.08 | 0.17 | 0.12 | 0.72 | 0.72 | 0.72 | 0.65 |
| fast_1p32V_m40C | sg13g2_buf_8/A/rise | 2 | 74 | 0.05 | 0.12 | 0.08 | 0.25 | 0.25 | 0.23 | 0.34 |
| fast_1p32V_m40C | sg13g2_mux2_1/A0_A10_S0/fall | 2 | 74 | 0.06 | 0.14 | 0.10 | 0.56 | 0.56 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_mux2_1/A0_A10_S0/rise | 2 | 74 | 0.07 | 0.31 | 0.11 | 0.42 | 0.42 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_mux2_1/A0_A11_S0/fall | 2 | 74 | 0.13 | 0.30 | 0.14 | 0.59 | 0.59 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_mux2_1/A0_A11_S0/rise | 2 | 74 | 0.04 | 0.21 | 0.08 | 0.51 | 0.51 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_mux2_1/A1_A00_S1/fall | 2 | 74 | 0.06 | 0.13 | 0.10 | 0.55 | 0.55 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_mux2_1/A1_A00_S1/rise | 2 | 74 | 0.08 | 0.30 | 0.11 | 0.42 | 0.42 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_mux2_1/A1_A01_S1/fall | 2 | 74 | 0.13 | 0.30 | 0.13 | 0.59 | 0.59 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_mux2_1/A1_A01_S1/rise | 2 | 74 | 0.05 | 0.24 | 0.07 | 0.50 | 0.50 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_m40C | sg13g2_mux2_1/S_A00_A11/fall | 2 | 74 | 0.12 | 0.26 | 0.11 | 0.39 | 0.39 | 0.28 | 0.39 |
| fast_1p32V_m40C | sg13g2_mux2_1/S_A00_A11/rise | 2 | 74 | 0.08 | 0.23 | 0.09 | 0.26 | 0.26 | 0.26 | 0.32 |
| fast_1p32V_m40C | sg13g2_mux2_1/S_A01_A10/fall | 3 | 74 | 0.07 | 0.49 | 0.08 | 0.57 | 0.57 | 0.50 | 0.57 |
| fast_1p32V_m40C | sg13g2_mux2_1/S_A01_A10/rise | 3 | 74 | 0.06 | 0.37 | 0.06 | 0.62 | 0.62 | 0.37 | 0.62 |
| fast_1p32V_25C | sg13g2_inv_2/A/fall | 1 | 74 | 0.04 | 0.20 | 0.06 | 0.27 | 0.27 | 0.27 | 0.46 |
| fast_1p32V_25C | sg13g2_inv_2/A/rise | 1 | 74 | 0.04 | 0.16 | 0.07 | 0.12 | 0.16 | 0.13 | 0.45 |
| fast_1p32V_25C | sg13g2_nand3_1/A_B1_C1/fall | 1 | 74 | 0.16 | 0.87 | 0.05 | 0.53 | 0.87 | 0.87 | 0.48 |
| fast_1p32V_25C | sg13g2_nand3_1/A_B1_C1/rise | 1 | 74 | 0.07 | 0.37 | 0.03 | 0.29 | 0.37 | 0.37 | 0.54 |
| fast_1p32V_25C | sg13g2_nand3_1/B_A1_C1/fall | 1 | 74 | 0.13 | 0.26 | 0.15 | 0.52 | 0.52 | 0.52 | 0.46 |
| fast_1p32V_25C | sg13g2_nand3_1/B_A1_C1/rise | 1 | 74 | 0.07 | 0.29 | 0.04 | 0.26 | 0.29 | 0.29 | 0.41 |
| fast_1p32V_25C | sg13g2_nand3_1/C_A1_B1/fall | 1 | 74 | 0.15 | 0.41 | 0.15 | 0.82 | 0.82 | 0.82 | 0.68 |
| fast_1p32V_25C | sg13g2_nand3_1/C_A1_B1/rise | 1 | 74 | 0.13 | 0.30 | 0.11 | 0.36 | 0.36 | 0.36 | 0.50 |
| fast_1p32V_25C | sg13g2_nor2_2/A_B0/fall | 1 | 74 | 0.09 | 0.24 | 0.08 | 0.38 | 0.38 | 0.38 | 0.48 |
| fast_1p32V_25C | sg13g2_nor2_2/A_B0/rise | 1 | 74 | 0.20 | 0.96 | 0.17 | 0.63 | 0.96 | 0.96 | 0.76 |
| fast_1p32V_25C | sg13g2_nor2_2/B_A0/fall | 1 | 74 | 0.03 | 0.23 | 0.04 | 0.15 | 0.23 | 0.23 | 0.52 |
| fast_1p32V_25C | sg13g2_nor2_2/B_A0/rise | 1 | 74 | 0.06 | 0.14 | 0.06 | 0.35 | 0.35 | 0.35 | 0.38 |
| fast_1p32V_25C | sg13g2_a21oi_1/A1_A21_B10/fall | 1 | 74 | 0.11 | 0.24 | 0.04 | 0.25 | 0.25 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_25C | sg13g2_a21oi_1/A1_A21_B10/rise | 1 | 74 | 0.11 | 0.87 | 0.16 | 1.09 | 1.09 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_25C | sg13g2_a21oi_1/A2_A11_B10/fall | 1 | 74 | 0.09 | 0.42 | 0.21 | 0.80 | 0.80 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_25C | sg13g2_a21oi_1/A2_A11_B10/rise | 1 | 74 | 0.08 | 0.67 | 0.16 | 1.12 | 1.12 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_25C | sg13g2_a21oi_1/B1_A10_A20/fall | 1 | 74 | 0.03 | 0.18 | 0.06 | 0.10 | 0.18 | 0.18 | 0.50 |
| fast_1p32V_25C | sg13g2_a21oi_1/B1_A10_A20/rise | 1 | 74 | 0.01 | 0.14 | 0.03 | 0.22 | 0.22 | 0.22 | 0.38 |
| fast_1p32V_25C | sg13g2_a21oi_1/B1_A10_A21/fall | 1 | 74 | 0.04 | 0.21 | 0.05 | 0.14 | 0.21 | 0.21 | 0.52 |
| fast_1p32V_25C | sg13g2_a21oi_1/B1_A10_A21/rise | 1 | 74 | 0.08 | 0.16 | 0.03 | 0.39 | 0.39 | 0.39 | 0.34 |
| fast_1p32V_25C | sg13g2_a21oi_1/B1_A11_A20/fall | 1 | 74 | 0.17 | 0.62 | 0.06 | 0.41 | 0.62 | 0.62 | 0.83 |
| fast_1p32V_25C | sg13g2_a21oi_1/B1_A11_A20/rise | 1 | 74 | 0.12 | 0.68 | 0.02 | 0.72 | 0.72 | 0.72 | 0.51 |
| fast_1p32V_25C | sg13g2_buf_8/A/fall | 2 | 74 | 0.08 | 0.20 | 0.12 | 0.73 | 0.73 | 0.73 | 0.72 |
| fast_1p32V_25C | sg13g2_buf_8/A/rise | 2 | 74 | 0.06 | 0.11 | 0.07 | 0.29 | 0.29 | 0.24 | 0.29 |
| fast_1p32V_25C | sg13g2_mux2_1/A0_A10_S0/fall | 2 | 74 | 0.08 | 0.29 | 0.08 | 0.43 | 0.43 | 0.43 | 0.55 |
| fast_1p32V_25C | sg13g2_mux2_1/A0_A10_S0/rise | 2 | 74 | 0.09 | 0.32 | 0.10 | 0.43 | 0.43 | 0.34 | 0.43 |
| fast_1p32V_25C | sg13g2_mux2_1/A0_A11_S0/fall | 2 | 74 | 0.13 | 0.35 | 0.13 | 0.60 | 0.60 | 0.60 | 0.53 |
| fast_1p32V_25C | sg13g2_mux2_1/A0_A11_S0/rise | 2 | 74 | 0.06 | 0.19 | 0.06 | 0.43 | 0.43 | 0.43 | 0.36 |
| fast_1p32V_25C | sg13g2_mux2_1/A1_A00_S1/fall | 2 | 74 | 0.08 | 0.28 | 0.08 | 0.42 | 0.42 | 0.42 | 0.54 |
| fast_1p32V_25C | sg13g2_mux2_1/A1_A00_S1/rise | 2 | 74 | 0.09 | 0.31 | 0.10 | 0.43 | 0.43 | 0.31 | 0.43 |
| fast_1p32V_25C | sg13g2_mux2_1/A1_A01_S1/fall | 2 | 74 | 0.13 | 0.35 | 0.12 | 0.60 | 0.60 | 0.60 | 0.52 |
| fast_1p32V_25C | sg13g2_mux2_1/A1_A01_S1/rise | 2 | 74 | 0.06 | 0.17 | 0.07 | 0.42 | 0.42 | 0.42 | 0.37 |
| fast_1p32V_25C | sg13g2_mux2_1/S_A00_A11/fall | 2 | 74 | 0.13 | 0.28 | 0.09 | 0.27 | 0.28 | 0.28 | 0.29 |
| fast_1p32V_25C | sg13g2_mux2_1/S_A00_A11/rise | 2 | 74 | 0.08 | 0.21 | 0.08 | 0.25 | 0.25 | 0.24 | 0.25 |
| fast_1p32V_25C | sg13g2_mux2_1/S_A01_A10/fall | 3 | 74 | 0.06 | 0.52 | 0.07 | 0.62 | 0.62 | 0.55 | 0.62 |
| fast_1p32V_25C | sg13g2_mux2_1/S_A01_A10/rise | 3 | 74 | 0.04 | 0.39 | 0.05 | 0.59 | 0.59 | 0.39 | 0.59 |
| fast_1p32V_125C | sg13g2_inv_2/A/fall | 1 | 74 | 0.05 | 0.20 | 0.08 | 0.29 | 0.29 | 0.29 | 0.44 |
| fast_1p32V_125C | sg13g2_inv_2/A/rise | 1 | 74 | 0.03 | 0.23 | 0.06 | 0.14 | 0.23 | 0.20 | 0.45 |
| fast_1p32V_125C | sg13g2_nand3_1/A_B1_C1/fall | 1 | 74 | 0.20 | 1.14 | 0.06 | 0.77 | 1.14 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_125C | sg13g2_nand3_1/A_B1_C1/rise | 1 | 74 | 0.08 | 0.79 | 0.02 | 0.41 | 0.79 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_125C | sg13g2_nand3_1/B_A1_C1/fall | 1 | 74 | 0.09 | 0.45 | 0.13 | 0.27 | 0.45 | 0.45 | 0.27 |
| fast_1p32V_125C | sg13g2_nand3_1/B_A1_C1/rise | 1 | 74 | 0.09 | 0.38 | 0.03 | 0.37 | 0.38 | 0.37 | 0.43 |
| fast_1p32V_125C | sg13g2_nand3_1/C_A1_B1/fall | 1 | 74 | 0.12 | 0.43 | 0.13 | 0.65 | 0.65 | 0.65 | 0.47 |
| fast_1p32V_125C | sg13g2_nand3_1/C_A1_B1/rise | 1 | 74 | 0.14 | 0.38 | 0.09 | 0.43 | 0.43 | 0.43 | 0.47 |
| fast_1p32V_125C | sg13g2_nor2_2/A_B0/fall | 1 | 74 | 0.09 | 0.21 | 0.06 | 0.27 | 0.27 | 0.27 | 0.45 |
| fast_1p32V_125C | sg13g2_nor2_2/A_B0/rise | 1 | 74 | 0.12 | 0.82 | 0.15 | 0.54 | 0.82 | 0.82 | 0.64 |
| fast_1p32V_125C | sg13g2_nor2_2/B_A0/fall | 1 | 74 | 0.05 | 0.25 | 0.06 | 0.18 | 0.25 | 0.25 | 0.68 |
| fast_1p32V_125C | sg13g2_nor2_2/B_A0/rise | 1 | 74 | 0.08 | 0.13 | 0.07 | 0.36 | 0.36 | 0.36 | 0.42 |
| fast_1p32V_125C | sg13g2_a21oi_1/A1_A21_B10/fall | 1 | 74 | 0.11 | 0.32 | 0.05 | 0.30 | 0.32 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_125C | sg13g2_a21oi_1/A1_A21_B10/rise | 1 | 74 | 0.09 | 0.96 | 0.16 | 1.11 | 1.11 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_125C | sg13g2_a21oi_1/A2_A11_B10/fall | 1 | 74 | 0.09 | 0.32 | 0.18 | 0.67 | 0.67 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_125C | sg13g2_a21oi_1/A2_A11_B10/rise | 1 | 74 | 0.09 | 0.78 | 0.16 | 1.17 | 1.17 | left out of the Liberty | left out of the Liberty |
| fast_1p32V_125C | sg13g2_a21oi_1/B1_A10_A20/fall | 1 | 74 | 0.05 | 0.20 | 0.06 | 0.14 | 0.20 | 0.20 | 0.43 |
| fast_1p32V_125C | sg13g2_a21oi_1/B1_A10_A20/rise | 1 | 74 | 0.04 | 0.13 | 0.04 | 0.19 | 0.19 | 0.19 | 0.35 |
| fast_1p32V_125C | sg13g2_a21oi_1/B1_A10_A21/fall | 1 | 74 | 0.06 | 0.22 | 0.06 | 0.14 | 0.22 | 0.22 | 0.47 |
| fast_1p32V_125C | sg13g2_a21oi_1/B1_A10_A21/rise | 1 | 74 | 0.09 | 0.16 | 0.03 | 0.39 | 0.39 | 0.39 | 0.32 |
| fast_1p32V_125C | sg13g2_a21oi_1/B1_A11_A20/fall | 1 | 74 | 0.12 | 0.63 | 0.06 | 0.44 | 0.63 | 0.63 | 0.75 |
| fast_1p32V_125C | sg13g2_a21oi_1/B1_A11_A20/rise | 1 | 74 | 0.14 | 0.73 | 0.04 | 0.76 | 0.76 | 0.76 | 0.49 |
| fast_1p32V_125C | sg13g2_buf_8/A/fall | 2 | 74 | 0.07 | 0.22 | 0.10 | 0.64 | 0.64 | 0.64 | 0.61 |
| fast_1p32V_125C | sg13g2_buf_8/A/rise | 2 | 74 | 0.06 | 0.17 | 0.06 | 0.29 | 0.29 | 0.26 | 0.29 |
| fast_1p32V_125C | sg13g2_mux2_1/A0_A10_S0/fall | 2 | 74 | 0.08 | 0.35 | 0.07 | 0.51 | 0.51 | 0.45 | 0.51 |
| fast_1p32V_125C | sg13g2_mux2_1/A0_A10_S0/rise | 2 | 74 | 0.10 | 0.37 | 0.08 | 0.44 | 0.44 | 0.37 | 0.44 |
| fast_1p32V_125C | sg13g2_mux2_1/A0_A11_S0/fall | 2 | 74 | 0.11 | 0.42 | 0.12 | 0.45 | 0.45 | 0.42 | 0.45 |
| fast_1p32V_125C | sg13g2_mux2_1/A0_A11_S0/rise | 2 | 74 | 0.04 | 0.18 | 0.05 | 0.49 | 0.49 | 0.49 | 0.41 |
| fast_1p32V_125C | sg13g2_mux2_1/A1_A00_S1/fall | 2 | 74 | 0.08 | 0.33 | 0.07 | 0.50 | 0.50 | 0.45 | 0.50 |
| fast_1p32V_125C | sg13g2_mux2_1/A1_A00_S1/rise | 2 | 74 | 0.10 | 0.37 | 0.08 | 0.43 | 0.43 | 0.37 | 0.43 |
| fast_1p32V_125C | sg13g2_mux2_1/A1_A01_S1/fall | 2 | 74 | 0.10 | 0.42 | 0.12 | 0.45 | 0.45 | 0.42 | 0.45 |
| fast_1p32V_125C | sg13g2_mux2_1/A1_A01_S1/rise | 2 | 74 | 0.04 | 0.18 | 0.05 | 0.51 | 0.51 | 0.51 | 0.42 |
| fast_1p32V_125C | sg13g2_mux2_1/S_A00_A11/fall | 2 | 74 | 0.12 | 0.33 | 0.11 | 0.30 | 0.33 | 0.33 | 0.31 |
| fast_1p32V_125C | sg13g2_mux2_1/S_A00_A11/rise | 2 | 74 | 0.08 | 0.28 | 0.08 | 0.24 | 0.28 | 0.25 | 0.28 |
| fast_1p32V_125C | sg13g2_mux2_1/S_A01_A10/fall | 3 | 74 | 0.05 | 0.45 | 0.06 | 0.65 | 0.65 | 0.61 | 0.63 |
| fast_1p32V_125C | sg13g2_mux2_1/S_A01_A10/rise | 3 | 74 | 0.02 | 0.31 | 0.04 | 0.59 | 0.59 | 0.49 | 0.59 |
