Made by `zirc devices`, which `make lib` runs.

# Device fits

We fit the alpha-power law of Sakurai and Newton to ngspice DC sweeps of `sg13_lv_nmos` and `sg13_lv_pmos` (PSP 103.6) at each corner. Every sweep is one finger of L = 130 nm, with VGS and VDS from 0 to VDD in 20 mV steps and VSB at 0.0, 0.3 and 0.6 V. The nMOS is fitted at finger widths 0.55, 0.74, 1.0 and 2.0 um and the pMOS at 0.84, 1.0, 1.12 and 2.0 um. pMOS voltages and currents are magnitudes, and the body-effect potential phi is held at 0.8 V.

Two terms are added to the plain law, and both are fitted with the rest. The threshold drops by eta per volt of VDS (drain-induced barrier lowering), and the overdrive VGS - VT passes through a softplus knee of fitted width instead of a hard corner at threshold. Without them the fit overstated the current at moderate overdrive, where a slow input switches a gate, and the driver model missed its held-out bound at slow_1p08V_m40C (worst ratio 1.22 in `make accuracy`, with the plain law).

The 1.5 um width and one bias point in five are held back. The held-out error is the worst |ID_fit - ID_spice| over those points with VGS above the fitted VT, as a fraction of the on-current of the same width (VGS = VDS = VDD, VSB = 0). The fit weights VGS below 0.4 V by 0.1 and ends with Lp norms up to L12, so it leans towards the worst point. A device type above 5% is a miss, and its corner is not characterised.

| corner | nMOS held-out (%) | pMOS held-out (%) | result |
|---|---|---|---|
| typ_1p20V_m40C | 3.67 | 2.39 | pass |
| typ_1p20V_25C | 3.36 | 2.40 | pass |
| typ_1p20V_125C | 3.11 | 2.26 | pass |
| slow_1p08V_m40C | 4.11 | 2.54 | pass |
| slow_1p08V_25C | 3.68 | 2.49 | pass |
| slow_1p08V_125C | 3.61 | 2.25 | pass |
| fast_1p32V_m40C | 3.06 | 2.48 | pass |
| fast_1p32V_25C | 2.90 | 2.42 | pass |
| fast_1p32V_125C | 2.81 | 2.22 | pass |

## typ_1p20V_m40C

Section `mos_tt`, VDD 1.20 V, -40 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.6113 | 0.5753 |
| alpha |  | 1.4378 | 1.4609 |
| B | uA/V^alpha | 90.729 | 36.059 |
| K | V^(1-m) | 0.5070 | 0.7420 |
| m |  | 0.3529 | 0.6282 |
| lambda | 1/V | 0.3775 | 0.4179 |
| gamma | V^0.5 | 0.2783 | 0.2984 |
| dW | nm | 91.3 | -17.9 |
| eta (VT drop per volt of VDS) |  | 0.0000 | 0.0223 |
| knee width | mV | 97.5 | 98.6 |
| on-current, 1 um finger | uA | 414.1 | 223.0 |
| worst error, fitted points | % | 3.94 | 2.45 |
| rms error, fitted points | % | 1.10 | 0.82 |
| held-out error | % | 3.67 | 2.39 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.20 V, VDS 1.20 V | W 2 um, VSB 0.6 V, VGS 1.20 V, VDS 0.44 V |

## typ_1p20V_25C

Section `mos_tt`, VDD 1.20 V, 25 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5968 | 0.5561 |
| alpha |  | 1.3441 | 1.4286 |
| B | uA/V^alpha | 80.640 | 32.187 |
| K | V^(1-m) | 0.5339 | 0.7574 |
| m |  | 0.3738 | 0.6385 |
| lambda | 1/V | 0.3405 | 0.4009 |
| gamma | V^0.5 | 0.2727 | 0.3027 |
| dW | nm | 85.9 | -26.8 |
| eta (VT drop per volt of VDS) |  | 0.0095 | 0.0259 |
| knee width | mV | 93.2 | 103.7 |
| on-current, 1 um finger | uA | 401.1 | 211.7 |
| worst error, fitted points | % | 3.55 | 2.38 |
| rms error, fitted points | % | 1.08 | 0.82 |
| held-out error | % | 3.36 | 2.40 |
| worst held-out point |  | W 0.74 um, VSB 0.6 V, VGS 1.20 V, VDS 0.34 V | W 2 um, VSB 0.6 V, VGS 1.20 V, VDS 0.44 V |

## typ_1p20V_125C

Section `mos_tt`, VDD 1.20 V, 125 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5511 | 0.5283 |
| alpha |  | 1.3598 | 1.3522 |
| B | uA/V^alpha | 66.848 | 28.533 |
| K | V^(1-m) | 0.6056 | 0.7854 |
| m |  | 0.4968 | 0.6384 |
| lambda | 1/V | 0.2520 | 0.3655 |
| gamma | V^0.5 | 0.2629 | 0.3181 |
| dW | nm | 80.8 | -37.4 |
| eta (VT drop per volt of VDS) |  | 0.0406 | 0.0346 |
| knee width | mV | 98.1 | 118.6 |
| on-current, 1 um finger | uA | 365.6 | 205.5 |
| worst error, fitted points | % | 3.20 | 2.31 |
| rms error, fitted points | % | 1.02 | 0.83 |
| held-out error | % | 3.11 | 2.26 |
| worst held-out point |  | W 1 um, VSB 0 V, VGS 1.20 V, VDS 0.44 V | W 2 um, VSB 0.6 V, VGS 1.20 V, VDS 0.44 V |

## slow_1p08V_m40C

Section `mos_ss`, VDD 1.08 V, -40 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5831 | 0.5955 |
| alpha |  | 1.6876 | 1.6575 |
| B | uA/V^alpha | 79.774 | 35.170 |
| K | V^(1-m) | 0.3895 | 0.7097 |
| m |  | 0.2903 | 0.6656 |
| lambda | 1/V | 0.4115 | 0.3287 |
| gamma | V^0.5 | 0.2492 | 0.2709 |
| dW | nm | 114.8 | -4.5 |
| eta (VT drop per volt of VDS) |  | 0.0000 | 0.0418 |
| knee width | mV | 77.5 | 79.2 |
| on-current, 1 um finger | uA | 230.9 | 126.2 |
| worst error, fitted points | % | 4.45 | 2.54 |
| rms error, fitted points | % | 1.18 | 0.84 |
| held-out error | % | 4.11 | 2.54 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.08 V, VDS 1.08 V | W 2 um, VSB 0.6 V, VGS 1.08 V, VDS 0.34 V |

## slow_1p08V_25C

Section `mos_ss`, VDD 1.08 V, 25 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5820 | 0.5575 |
| alpha |  | 1.5461 | 1.6496 |
| B | uA/V^alpha | 71.645 | 29.314 |
| K | V^(1-m) | 0.4264 | 0.7054 |
| m |  | 0.3349 | 0.6751 |
| lambda | 1/V | 0.3155 | 0.3589 |
| gamma | V^0.5 | 0.2508 | 0.2783 |
| dW | nm | 107.0 | -17.6 |
| eta (VT drop per volt of VDS) |  | 0.0176 | 0.0367 |
| knee width | mV | 77.1 | 79.5 |
| on-current, 1 um finger | uA | 228.9 | 121.1 |
| worst error, fitted points | % | 3.98 | 2.44 |
| rms error, fitted points | % | 1.19 | 0.82 |
| held-out error | % | 3.68 | 2.49 |
| worst held-out point |  | W 1.5 um, VSB 0 V, VGS 1.08 V, VDS 1.08 V | W 2 um, VSB 0.6 V, VGS 1.08 V, VDS 0.34 V |

## slow_1p08V_125C

Section `mos_ss`, VDD 1.08 V, 125 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5401 | 0.5222 |
| alpha |  | 1.5526 | 1.5434 |
| B | uA/V^alpha | 60.165 | 24.546 |
| K | V^(1-m) | 0.5131 | 0.7257 |
| m |  | 0.4877 | 0.6676 |
| lambda | 1/V | 0.1737 | 0.3570 |
| gamma | V^0.5 | 0.2498 | 0.2962 |
| dW | nm | 99.2 | -35.7 |
| eta (VT drop per volt of VDS) |  | 0.0564 | 0.0381 |
| knee width | mV | 80.9 | 98.8 |
| on-current, 1 um finger | uA | 216.8 | 121.3 |
| worst error, fitted points | % | 3.54 | 2.36 |
| rms error, fitted points | % | 1.12 | 0.83 |
| held-out error | % | 3.61 | 2.25 |
| worst held-out point |  | W 1 um, VSB 0 V, VGS 1.08 V, VDS 0.34 V | W 2 um, VSB 0.6 V, VGS 1.08 V, VDS 0.34 V |

## fast_1p32V_m40C

Section `mos_ff`, VDD 1.32 V, -40 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.6462 | 0.5670 |
| alpha |  | 1.2093 | 1.3626 |
| B | uA/V^alpha | 102.913 | 43.329 |
| K | V^(1-m) | 0.6536 | 0.7803 |
| m |  | 0.4342 | 0.6176 |
| lambda | 1/V | 0.3795 | 0.4043 |
| gamma | V^0.5 | 0.2945 | 0.3358 |
| dW | nm | 71.5 | -28.6 |
| eta (VT drop per volt of VDS) |  | 0.0000 | 0.0180 |
| knee width | mV | 109.4 | 119.5 |
| on-current, 1 um finger | uA | 663.5 | 367.8 |
| worst error, fitted points | % | 3.21 | 2.47 |
| rms error, fitted points | % | 1.04 | 0.83 |
| held-out error | % | 3.06 | 2.48 |
| worst held-out point |  | W 0.74 um, VSB 0.6 V, VGS 1.30 V, VDS 0.44 V | W 2 um, VSB 0.6 V, VGS 1.32 V, VDS 0.50 V |

## fast_1p32V_25C

Section `mos_ff`, VDD 1.32 V, 25 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.6202 | 0.5517 |
| alpha |  | 1.1664 | 1.3380 |
| B | uA/V^alpha | 90.585 | 39.744 |
| K | V^(1-m) | 0.6756 | 0.7986 |
| m |  | 0.4575 | 0.6283 |
| lambda | 1/V | 0.3694 | 0.3741 |
| gamma | V^0.5 | 0.2787 | 0.3378 |
| dW | nm | 68.8 | -34.8 |
| eta (VT drop per volt of VDS) |  | 0.0059 | 0.0253 |
| knee width | mV | 106.7 | 124.1 |
| on-current, 1 um finger | uA | 625.9 | 347.9 |
| worst error, fitted points | % | 3.03 | 2.43 |
| rms error, fitted points | % | 1.00 | 0.83 |
| held-out error | % | 2.90 | 2.42 |
| worst held-out point |  | W 1 um, VSB 0 V, VGS 1.32 V, VDS 0.50 V | W 2 um, VSB 0.6 V, VGS 1.32 V, VDS 0.50 V |

## fast_1p32V_125C

Section `mos_ff`, VDD 1.32 V, 125 C.

| parameter | unit | nMOS | pMOS |
|---|---|---|---|
| VT0 | V | 0.5841 | 0.5325 |
| alpha |  | 1.1614 | 1.2891 |
| B | uA/V^alpha | 74.451 | 37.076 |
| K | V^(1-m) | 0.7246 | 0.8418 |
| m |  | 0.5183 | 0.6438 |
| lambda | 1/V | 0.3313 | 0.2970 |
| gamma | V^0.5 | 0.2624 | 0.3506 |
| dW | nm | 65.9 | -40.3 |
| eta (VT drop per volt of VDS) |  | 0.0254 | 0.0453 |
| knee width | mV | 118.4 | 139.7 |
| on-current, 1 um finger | uA | 552.2 | 332.3 |
| worst error, fitted points | % | 2.77 | 2.34 |
| rms error, fitted points | % | 0.96 | 0.85 |
| held-out error | % | 2.81 | 2.22 |
| worst held-out point |  | W 0.74 um, VSB 0.6 V, VGS 1.32 V, VDS 0.50 V | W 2 um, VSB 0.6 V, VGS 1.32 V, VDS 0.50 V |

## Playback

Made by `zirc playback`, which `make check` runs.

The fitted devices of typ_1p20V_25C are played back as ngspice B-source subcircuits, and `sg13g2_inv_2` built from them is compared with the same cell of PSP devices. The input is an ideal ramp of the stated 20% to 80% slew. The B-source devices carry no capacitance, so the playback leaves out the cell's own drain and gate-drain capacitance. That part of the difference is roughly fixed in picoseconds and weighs most at the lightest load.

Playback minus PSP delay runs from -9.8 ps to -6.5 ps over these points.

| output | load (fF) | slew in (ps) | delay PSP (ps) | delay playback (ps) | difference (%) | slew PSP (ps) | slew playback (ps) |
|---|---|---|---|---|---|---|---|
| fall | 10 | 100 | 56.64 | 46.93 | -17.1 | 34.09 | 32.80 |
| fall | 50 | 100 | 107.28 | 100.32 | -6.5 | 79.61 | 76.90 |
| fall | 200 | 100 | 272.04 | 264.78 | -2.7 | 300.48 | 295.15 |
| rise | 10 | 100 | 59.53 | 49.75 | -16.4 | 41.02 | 38.76 |
| rise | 50 | 100 | 120.22 | 112.80 | -6.2 | 105.91 | 101.99 |
| rise | 200 | 100 | 327.25 | 320.75 | -2.0 | 404.72 | 400.50 |
