Made by `zirc devices`, which `make lib` runs.

# Device fits

We fit the alpha-power law of Sakurai and Newton to ngspice DC sweeps of `sg13_lv_nmos` and `sg13_lv_pmos` (PSP 103.6) at each corner. Every sweep is one finger of L = 130 nm, with VGS and VDS from 0 to VDD in 20 mV steps and VSB at 0.0, 0.3 and 0.6 V. The nMOS is fitted at finger widths 0.55, 0.74, 1.0 and 2.0 um and the pMOS at 0.84, 1.0, 1.12 and 2.0 um. pMOS voltages and currents are magnitudes, and the body-effect potential phi is held at 0.8 V.

The 1.5 um width and one bias point in five are held back. The held-out error is the worst |ID_fit - ID_spice| over those points with VGS above the fitted VT, as a fraction of the on-current of the same width (VGS = VDS = VDD, VSB = 0). The fit weights VGS below 0.4 V by 0.1 and ends with Lp norms up to L12, so it leans towards the worst point. A device type above 5% is a miss, and its corner is not characterised.

| corner | nMOS held-out (%) | pMOS held-out (%) | result |
|---|---|---|---|
| typ_1p20V_m40C | 3.60 | 2.38 | pass |
| typ_1p20V_25C | 3.55 | 2.37 | pass |
| typ_1p20V_125C | 3.44 | 2.34 | pass |
| slow_1p08V_m40C | 3.82 | 2.61 | pass |
| slow_1p08V_25C | 3.88 | 2.43 | pass |
| slow_1p08V_125C | 3.82 | 2.28 | pass |
| fast_1p32V_m40C | 3.24 | 2.51 | pass |
| fast_1p32V_25C | 3.19 | 2.49 | pass |
| fast_1p32V_125C | 3.06 | 2.41 | pass |

## typ_1p20V_m40C

Section `mos_tt`, VDD 1.20 V, -40 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5286 | 0.4776 |
| alpha |  | 1.6675 | 1.6669 |
| B | uA/V^alpha | 82.464 | 30.175 |
| K | V^(1-m) | 0.4934 | 0.6632 |
| m |  | 0.3978 | 0.6488 |
| lambda | 1/V | 0.3738 | 0.5481 |
| gamma | V^0.5 | 0.2777 | 0.2978 |
| dW | nm | 90.6 | -17.9 |
| on-current, 1 um finger | uA | 414.1 | 223.0 |
| worst error, fitted points | % | 3.85 | 2.44 |
| rms error, fitted points | % | 1.20 | 0.85 |
| held-out error | % | 3.60 | 2.38 |
| worst held-out point |  | W 0.74 um, VSB 0.6 V, VGS 1.20 V, VDS 0.34 V | W 2 um, VSB 0 V, VGS 1.20 V, VDS 0.44 V |

## typ_1p20V_25C

Section `mos_tt`, VDD 1.20 V, 25 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5009 | 0.4447 |
| alpha |  | 1.5857 | 1.6499 |
| B | uA/V^alpha | 71.649 | 26.270 |
| K | V^(1-m) | 0.5044 | 0.6714 |
| m |  | 0.3990 | 0.6755 |
| lambda | 1/V | 0.3817 | 0.5443 |
| gamma | V^0.5 | 0.2682 | 0.3023 |
| dW | nm | 86.3 | -27.0 |
| on-current, 1 um finger | uA | 401.1 | 211.7 |
| worst error, fitted points | % | 3.77 | 2.41 |
| rms error, fitted points | % | 1.18 | 0.83 |
| held-out error | % | 3.55 | 2.37 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.20 V, VDS 1.20 V | W 2 um, VSB 0.6 V, VGS 1.20 V, VDS 0.44 V |

## typ_1p20V_125C

Section `mos_tt`, VDD 1.20 V, 125 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.4382 | 0.3851 |
| alpha |  | 1.5490 | 1.6047 |
| B | uA/V^alpha | 54.832 | 21.989 |
| K | V^(1-m) | 0.5292 | 0.6781 |
| m |  | 0.4166 | 0.7030 |
| lambda | 1/V | 0.4078 | 0.5462 |
| gamma | V^0.5 | 0.2609 | 0.3175 |
| dW | nm | 81.0 | -37.8 |
| on-current, 1 um finger | uA | 365.6 | 205.5 |
| worst error, fitted points | % | 3.60 | 2.31 |
| rms error, fitted points | % | 1.12 | 0.81 |
| held-out error | % | 3.44 | 2.34 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.20 V, VDS 1.20 V | W 2 um, VSB 0.6 V, VGS 1.20 V, VDS 0.44 V |

## slow_1p08V_m40C

Section `mos_ss`, VDD 1.08 V, -40 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5433 | 0.5185 |
| alpha |  | 1.8305 | 1.8044 |
| B | uA/V^alpha | 76.677 | 28.285 |
| K | V^(1-m) | 0.3881 | 0.5702 |
| m |  | 0.3125 | 0.5485 |
| lambda | 1/V | 0.4049 | 0.6227 |
| gamma | V^0.5 | 0.2507 | 0.2738 |
| dW | nm | 113.5 | -4.7 |
| on-current, 1 um finger | uA | 230.9 | 126.2 |
| worst error, fitted points | % | 4.21 | 2.59 |
| rms error, fitted points | % | 1.24 | 0.88 |
| held-out error | % | 3.82 | 2.61 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.08 V, VDS 1.08 V | W 2 um, VSB 0 V, VGS 1.08 V, VDS 0.34 V |

## slow_1p08V_25C

Section `mos_ss`, VDD 1.08 V, 25 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5170 | 0.4858 |
| alpha |  | 1.7450 | 1.7824 |
| B | uA/V^alpha | 65.707 | 24.145 |
| K | V^(1-m) | 0.3978 | 0.5917 |
| m |  | 0.3125 | 0.5898 |
| lambda | 1/V | 0.4079 | 0.6048 |
| gamma | V^0.5 | 0.2484 | 0.2808 |
| dW | nm | 107.7 | -18.3 |
| on-current, 1 um finger | uA | 228.9 | 121.1 |
| worst error, fitted points | % | 4.15 | 2.52 |
| rms error, fitted points | % | 1.23 | 0.85 |
| held-out error | % | 3.88 | 2.43 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.08 V, VDS 1.08 V | W 2 um, VSB 0.6 V, VGS 1.08 V, VDS 0.34 V |

## slow_1p08V_125C

Section `mos_ss`, VDD 1.08 V, 125 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.4543 | 0.4253 |
| alpha |  | 1.7018 | 1.7262 |
| B | uA/V^alpha | 49.540 | 19.661 |
| K | V^(1-m) | 0.4267 | 0.6171 |
| m |  | 0.3298 | 0.6355 |
| lambda | 1/V | 0.4251 | 0.5881 |
| gamma | V^0.5 | 0.2492 | 0.2979 |
| dW | nm | 99.5 | -37.8 |
| on-current, 1 um finger | uA | 216.8 | 121.3 |
| worst error, fitted points | % | 3.98 | 2.40 |
| rms error, fitted points | % | 1.19 | 0.82 |
| held-out error | % | 3.82 | 2.28 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.08 V, VDS 1.08 V | W 2 um, VSB 0.6 V, VGS 1.08 V, VDS 0.34 V |

## fast_1p32V_m40C

Section `mos_ff`, VDD 1.32 V, -40 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5133 | 0.4332 |
| alpha |  | 1.5151 | 1.6199 |
| B | uA/V^alpha | 88.717 | 34.886 |
| K | V^(1-m) | 0.6217 | 0.7019 |
| m |  | 0.5555 | 0.7170 |
| lambda | 1/V | 0.3796 | 0.4938 |
| gamma | V^0.5 | 0.2871 | 0.3334 |
| dW | nm | 71.9 | -28.7 |
| on-current, 1 um finger | uA | 663.5 | 367.8 |
| worst error, fitted points | % | 3.49 | 2.52 |
| rms error, fitted points | % | 1.14 | 0.86 |
| held-out error | % | 3.24 | 2.51 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.32 V, VDS 1.32 V | W 2 um, VSB 0.6 V, VGS 1.32 V, VDS 0.50 V |

## fast_1p32V_25C

Section `mos_ff`, VDD 1.32 V, 25 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.4857 | 0.4009 |
| alpha |  | 1.4433 | 1.6033 |
| B | uA/V^alpha | 77.366 | 30.860 |
| K | V^(1-m) | 0.6297 | 0.7032 |
| m |  | 0.5424 | 0.7324 |
| lambda | 1/V | 0.3920 | 0.4944 |
| gamma | V^0.5 | 0.2718 | 0.3361 |
| dW | nm | 69.2 | -34.9 |
| on-current, 1 um finger | uA | 625.9 | 347.9 |
| worst error, fitted points | % | 3.38 | 2.47 |
| rms error, fitted points | % | 1.13 | 0.84 |
| held-out error | % | 3.19 | 2.49 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.32 V, VDS 1.32 V | W 2 um, VSB 0.6 V, VGS 1.32 V, VDS 0.50 V |

## fast_1p32V_125C

Section `mos_ff`, VDD 1.32 V, 125 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.4252 | 0.3417 |
| alpha |  | 1.4161 | 1.5637 |
| B | uA/V^alpha | 59.542 | 26.356 |
| K | V^(1-m) | 0.6405 | 0.7011 |
| m |  | 0.5404 | 0.7432 |
| lambda | 1/V | 0.4241 | 0.4997 |
| gamma | V^0.5 | 0.2583 | 0.3506 |
| dW | nm | 66.2 | -40.6 |
| on-current, 1 um finger | uA | 552.2 | 332.3 |
| worst error, fitted points | % | 3.21 | 2.43 |
| rms error, fitted points | % | 1.07 | 0.83 |
| held-out error | % | 3.06 | 2.41 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.32 V, VDS 1.32 V | W 2 um, VSB 0.6 V, VGS 1.32 V, VDS 0.50 V |

## Playback

The fitted devices of typ_1p20V_25C are played back as ngspice B-source subcircuits, and `sg13g2_inv_2` built from them is compared with the same cell of PSP devices. The input is an ideal ramp of the stated 20% to 80% slew. The B-source devices carry no capacitance, so the playback leaves out the cell's own drain and gate-drain capacitance. That part of the difference is roughly fixed in picoseconds and weighs most at the lightest load.

Playback minus PSP delay runs from -10.2 ps to -6.4 ps over these points.

| output | load (fF) | slew in (ps) | delay PSP (ps) | delay playback (ps) | difference (%) | slew PSP (ps) | slew playback (ps) |
|---|---|---|---|---|---|---|---|
| fall | 10 | 100 | 56.64 | 46.85 | -17.3 | 34.09 | 32.41 |
| fall | 50 | 100 | 107.28 | 100.62 | -6.2 | 79.61 | 76.76 |
| fall | 200 | 100 | 272.04 | 264.98 | -2.6 | 300.48 | 294.79 |
| rise | 10 | 100 | 59.53 | 49.34 | -17.1 | 41.02 | 38.61 |
| rise | 50 | 100 | 120.22 | 113.07 | -5.9 | 105.91 | 101.73 |
| rise | 200 | 100 | 327.25 | 320.89 | -1.9 | 404.72 | 399.66 |
