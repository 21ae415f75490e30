Made by `zirc devices`, which `make lib` runs.

# Device fits

We fit the alpha-power law of Sakurai and Newton to ngspice DC sweeps of `sg13_lv_nmos` and `sg13_lv_pmos` (PSP 103.6) at each corner. Every sweep is one finger of L = 130 nm, with VGS and VDS from 0 to VDD in 20 mV steps and VSB at 0, 0.3, 0.6 V. The nMOS is fitted at finger widths 0.55, 0.74, 1, 2 um and the pMOS at 0.84, 1, 1.12, 2 um. pMOS voltages and currents are magnitudes, and the body-effect potential phi is held at 0.8 V.

The 1.5 um width and one bias point in five are held back. The held-out error is the worst |ID_fit - ID_spice| over those points with VGS above the fitted VT, as a fraction of the on-current of the same width (VGS = VDS = VDD, VSB = 0). The fit weights VGS below 0.4 V by 0.1 and ends with Lp norms up to L12, so it leans towards the worst point. A device type above 5% is a miss, and its corner is not characterised.

| corner | nMOS held-out (%) | pMOS held-out (%) | result |
|---|---|---|---|
| typ_1p20V_m40C | 3.60 | 2.39 | pass |
| typ_1p20V_25C | 3.60 | 2.37 | pass |
| typ_1p20V_125C | 3.53 | 2.34 | pass |
| slow_1p08V_m40C | 3.83 | 2.62 | pass |
| slow_1p08V_25C | 3.91 | 2.43 | pass |
| slow_1p08V_125C | 3.88 | 2.28 | pass |
| fast_1p32V_m40C | 3.28 | 2.51 | pass |
| fast_1p32V_25C | 3.28 | 2.50 | pass |
| fast_1p32V_125C | 3.22 | 2.42 | pass |

## typ_1p20V_m40C

Section `mos_tt`, VDD 1.20 V, -40 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5220 | 0.4737 |
| alpha |  | 1.6900 | 1.6797 |
| B | uA/V^alpha | 81.871 | 30.028 |
| K | V^(1-m) | 0.4930 | 0.6617 |
| m |  | 0.4051 | 0.6531 |
| lambda | 1/V | 0.3736 | 0.5483 |
| gamma | V^0.5 | 0.2770 | 0.2975 |
| dW | nm | 90.6 | -17.9 |
| on-current, 1 um finger | uA | 414.1 | 223.0 |
| worst error, fitted points | % | 3.87 | 2.44 |
| rms error, fitted points | % | 1.21 | 0.86 |
| held-out error | % | 3.60 | 2.39 |
| worst held-out point |  | W 0.74 um, VSB 0.6 V, VGS 1.20 V, VDS 0.34 V | W 2 um, VSB 0 V, VGS 1.20 V, VDS 0.44 V |

## typ_1p20V_25C

Section `mos_tt`, VDD 1.20 V, 25 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.4858 | 0.4357 |
| alpha |  | 1.6351 | 1.6765 |
| B | uA/V^alpha | 70.501 | 25.964 |
| K | V^(1-m) | 0.5032 | 0.6680 |
| m |  | 0.4153 | 0.6853 |
| lambda | 1/V | 0.3811 | 0.5444 |
| gamma | V^0.5 | 0.2666 | 0.3017 |
| dW | nm | 86.5 | -26.9 |
| on-current, 1 um finger | uA | 401.1 | 211.7 |
| worst error, fitted points | % | 3.81 | 2.42 |
| rms error, fitted points | % | 1.21 | 0.85 |
| held-out error | % | 3.60 | 2.37 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.20 V, VDS 1.20 V | W 2 um, VSB 0.6 V, VGS 1.20 V, VDS 0.44 V |

## typ_1p20V_125C

Section `mos_tt`, VDD 1.20 V, 125 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.4113 | 0.3638 |
| alpha |  | 1.6296 | 1.6621 |
| B | uA/V^alpha | 53.094 | 21.357 |
| K | V^(1-m) | 0.5255 | 0.6702 |
| m |  | 0.4418 | 0.7286 |
| lambda | 1/V | 0.4061 | 0.5449 |
| gamma | V^0.5 | 0.2585 | 0.3166 |
| dW | nm | 81.3 | -37.7 |
| on-current, 1 um finger | uA | 365.6 | 205.5 |
| worst error, fitted points | % | 3.68 | 2.32 |
| rms error, fitted points | % | 1.17 | 0.85 |
| held-out error | % | 3.53 | 2.34 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.20 V, VDS 1.20 V | W 2 um, VSB 0.6 V, VGS 1.20 V, VDS 0.44 V |

## slow_1p08V_m40C

Section `mos_ss`, VDD 1.08 V, -40 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5393 | 0.5162 |
| alpha |  | 1.8482 | 1.8148 |
| B | uA/V^alpha | 76.502 | 28.251 |
| K | V^(1-m) | 0.3883 | 0.5702 |
| m |  | 0.3167 | 0.5523 |
| lambda | 1/V | 0.4047 | 0.6227 |
| gamma | V^0.5 | 0.2504 | 0.2736 |
| dW | nm | 113.6 | -4.7 |
| on-current, 1 um finger | uA | 230.9 | 126.2 |
| worst error, fitted points | % | 4.22 | 2.60 |
| rms error, fitted points | % | 1.25 | 0.90 |
| held-out error | % | 3.83 | 2.62 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.08 V, VDS 1.08 V | W 2 um, VSB 0 V, VGS 1.08 V, VDS 0.34 V |

## slow_1p08V_25C

Section `mos_ss`, VDD 1.08 V, 25 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5066 | 0.4793 |
| alpha |  | 1.7892 | 1.8082 |
| B | uA/V^alpha | 65.292 | 23.999 |
| K | V^(1-m) | 0.3984 | 0.5902 |
| m |  | 0.3241 | 0.5977 |
| lambda | 1/V | 0.4072 | 0.6051 |
| gamma | V^0.5 | 0.2475 | 0.2803 |
| dW | nm | 107.9 | -18.3 |
| on-current, 1 um finger | uA | 228.9 | 121.1 |
| worst error, fitted points | % | 4.17 | 2.53 |
| rms error, fitted points | % | 1.26 | 0.87 |
| held-out error | % | 3.91 | 2.43 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.08 V, VDS 1.08 V | W 2 um, VSB 0.6 V, VGS 1.08 V, VDS 0.34 V |

## slow_1p08V_125C

Section `mos_ss`, VDD 1.08 V, 125 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.4341 | 0.4070 |
| alpha |  | 1.7794 | 1.7881 |
| B | uA/V^alpha | 48.674 | 19.224 |
| K | V^(1-m) | 0.4274 | 0.6111 |
| m |  | 0.3529 | 0.6550 |
| lambda | 1/V | 0.4230 | 0.5881 |
| gamma | V^0.5 | 0.2475 | 0.2970 |
| dW | nm | 99.9 | -37.9 |
| on-current, 1 um finger | uA | 216.8 | 121.3 |
| worst error, fitted points | % | 4.03 | 2.45 |
| rms error, fitted points | % | 1.23 | 0.85 |
| held-out error | % | 3.88 | 2.28 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.08 V, VDS 1.08 V | W 2 um, VSB 0.6 V, VGS 1.08 V, VDS 0.34 V |

## fast_1p32V_m40C

Section `mos_ff`, VDD 1.32 V, -40 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5030 | 0.4291 |
| alpha |  | 1.5435 | 1.6308 |
| B | uA/V^alpha | 87.600 | 34.681 |
| K | V^(1-m) | 0.6195 | 0.7003 |
| m |  | 0.5687 | 0.7222 |
| lambda | 1/V | 0.3791 | 0.4937 |
| gamma | V^0.5 | 0.2861 | 0.3331 |
| dW | nm | 71.9 | -28.6 |
| on-current, 1 um finger | uA | 663.5 | 367.8 |
| worst error, fitted points | % | 3.53 | 2.53 |
| rms error, fitted points | % | 1.16 | 0.87 |
| held-out error | % | 3.28 | 2.51 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.32 V, VDS 1.32 V | W 2 um, VSB 0.6 V, VGS 1.32 V, VDS 0.50 V |

## fast_1p32V_25C

Section `mos_ff`, VDD 1.32 V, 25 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.4654 | 0.3920 |
| alpha |  | 1.4962 | 1.6255 |
| B | uA/V^alpha | 75.496 | 30.468 |
| K | V^(1-m) | 0.6247 | 0.6997 |
| m |  | 0.5639 | 0.7441 |
| lambda | 1/V | 0.3909 | 0.4938 |
| gamma | V^0.5 | 0.2699 | 0.3356 |
| dW | nm | 69.3 | -34.8 |
| on-current, 1 um finger | uA | 625.9 | 347.9 |
| worst error, fitted points | % | 3.47 | 2.47 |
| rms error, fitted points | % | 1.16 | 0.86 |
| held-out error | % | 3.28 | 2.50 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.32 V, VDS 1.32 V | W 2 um, VSB 0.6 V, VGS 1.32 V, VDS 0.50 V |

## fast_1p32V_125C

Section `mos_ff`, VDD 1.32 V, 125 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.3903 | 0.3216 |
| alpha |  | 1.4990 | 1.6100 |
| B | uA/V^alpha | 56.899 | 25.599 |
| K | V^(1-m) | 0.6298 | 0.6927 |
| m |  | 0.5680 | 0.7697 |
| lambda | 1/V | 0.4228 | 0.4977 |
| gamma | V^0.5 | 0.2559 | 0.3497 |
| dW | nm | 66.4 | -40.4 |
| on-current, 1 um finger | uA | 552.2 | 332.3 |
| worst error, fitted points | % | 3.36 | 2.45 |
| rms error, fitted points | % | 1.14 | 0.86 |
| held-out error | % | 3.22 | 2.42 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.32 V, VDS 1.32 V | W 2 um, VSB 0.6 V, VGS 1.32 V, VDS 0.50 V |

## Playback

The fitted devices of typ_1p20V_25C are played back as ngspice B-source subcircuits without capacitance, and `sg13g2_inv_2` built from them is compared with the same cell of PSP devices. The input is an ideal ramp of the stated 20% to 80% slew, so only the load and the PSP devices' own capacitance load the output.

| output | load (fF) | slew in (ps) | delay PSP (ps) | delay playback (ps) | difference (%) | slew PSP (ps) | slew playback (ps) |
|---|---|---|---|---|---|---|---|
| fall | 10 | 100 | 56.64 | 46.62 | -17.7 | 34.09 | 32.69 |
| fall | 50 | 100 | 107.28 | 100.51 | -6.3 | 79.61 | 76.79 |
| fall | 200 | 100 | 272.04 | 264.79 | -2.7 | 300.48 | 294.65 |
| rise | 10 | 100 | 59.53 | 49.24 | -17.3 | 41.02 | 38.71 |
| rise | 50 | 100 | 120.22 | 112.98 | -6.0 | 105.91 | 101.72 |
| rise | 200 | 100 | 327.25 | 320.71 | -2.0 | 404.72 | 399.51 |
