# Extraction shift

Written by `benches/checks/extraction.tcl` (`make extraction`) at commit 19ae02c; never edit it.
The op, openloop and loop benches ran at each corner of the limits on the schematic, then with the
extracted netlists of cf_array, int_switches, integrator, ota, sc_cmfb (`signoff extract`, 498 resistors and 1253 capacitors) in place of
their schematics and every other cell as in the schematic, in 159 s with 4 runs at a time.
The loop deck's tile wiring is left out of the schematic's runs and kept in the extracted ones.

## Gain and least margins

| corner | gain schematic (dB) | gain extracted (dB) | shift | DM margin schematic (deg) | DM extracted | shift | CM margin schematic (deg) | CM extracted | shift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 69.45 | 69.45 | +0.00 | 63.14 (hold_zero) | 68.97 (hold_full) | +5.83 | 82.95 (hold_zero) | 83.39 (hold_zero) | +0.44 |
| ss_hot | 69.29 | 69.29 | +0.00 | 62.01 (hold_zero) | 67.48 (hold_zero) | +5.48 | 83.00 (hold_zero) | 83.62 (hold_zero) | +0.63 |
| ff_cold | 69.58 | 69.58 | +0.00 | 63.86 (hold_zero) | 70.12 (hold_full) | +6.27 | 82.62 (hold_zero) | 82.88 (hold_zero) | +0.26 |

## Every figure

Gains and margins shift by a difference, currents and frequencies by a ratio.

| corner | figure | schematic | extracted | shift |
|---|---|---|---|---|
| tt | supply_current_ma | 0.341 | 0.341 | x 1.000 |
| tt | gain_db | 69.45 | 69.45 | 0.0 |
| tt | gain_db@-1.00V | 67.88 | 67.85 | -0.03 |
| tt | gain_db@+0.11V | 68.93 | 68.94 | 0.01 |
| tt | gain_db@+1.22V | 67.07 | 67.1 | 0.04 |
| tt | pm_dm_reset_cm1 | 120.3 | 112.8 | -7.54 |
| tt | ugf_dm_reset_cm1 | 1.916e+07 | 1.659e+07 | x 0.866 |
| tt | pm_cm_reset_cm1 | 102.7 | 100.8 | -1.88 |
| tt | ugf_cm_reset_cm1 | 5.815e+06 | 5.123e+06 | x 0.881 |
| tt | pm_dm_reset_gap | 120.3 | 112.8 | -7.54 |
| tt | ugf_dm_reset_gap | 1.916e+07 | 1.659e+07 | x 0.866 |
| tt | pm_cm_reset_gap | 102.7 | 101.2 | -1.5 |
| tt | ugf_cm_reset_gap | 5.813e+06 | 5.182e+06 | x 0.892 |
| tt | pm_dm_reset_cm2 | 119.6 | 112.2 | -7.44 |
| tt | ugf_dm_reset_cm2 | 1.877e+07 | 1.621e+07 | x 0.864 |
| tt | pm_cm_reset_cm2 | 106.6 | 104.3 | -2.27 |
| tt | ugf_cm_reset_cm2 | 7.715e+06 | 6.914e+06 | x 0.896 |
| tt | pm_dm_integrate_zero | 85.51 | 82.17 | -3.34 |
| tt | ugf_dm_integrate_zero | 5.233e+07 | 3.315e+07 | x 0.633 |
| tt | pm_cm_integrate_zero | 91.6 | 88.08 | -3.53 |
| tt | ugf_cm_integrate_zero | 2.354e+07 | 1.714e+07 | x 0.728 |
| tt | pm_dm_integrate_full | 85.51 | 82.17 | -3.34 |
| tt | ugf_dm_integrate_full | 5.232e+07 | 3.315e+07 | x 0.634 |
| tt | pm_cm_integrate_full | 91.61 | 88.08 | -3.53 |
| tt | ugf_cm_integrate_full | 2.353e+07 | 1.714e+07 | x 0.728 |
| tt | pm_dm_hold_zero | 63.14 | 68.97 | 5.83 |
| tt | ugf_dm_hold_zero | 8.552e+07 | 4.795e+07 | x 0.561 |
| tt | pm_cm_hold_zero | 82.95 | 83.39 | 0.44 |
| tt | ugf_cm_hold_zero | 4.123e+07 | 2.54e+07 | x 0.616 |
| tt | pm_dm_hold_full | 63.14 | 68.97 | 5.83 |
| tt | ugf_dm_hold_full | 8.548e+07 | 4.794e+07 | x 0.561 |
| tt | pm_cm_hold_full | 82.97 | 83.4 | 0.43 |
| tt | ugf_cm_hold_full | 4.12e+07 | 2.539e+07 | x 0.616 |
| tt | second_pole_hz | 1.689e+08 | 1.247e+08 | x 0.739 |
| ss_hot | supply_current_ma | 0.3312 | 0.3312 | x 1.000 |
| ss_hot | gain_db | 69.29 | 69.29 | 0.0 |
| ss_hot | gain_db@-1.00V | 67.45 | 67.42 | -0.03 |
| ss_hot | gain_db@+0.11V | 68.73 | 68.74 | 0.0 |
| ss_hot | gain_db@+1.22V | 66.36 | 66.38 | 0.02 |
| ss_hot | pm_dm_reset_cm1 | 126.2 | 116.7 | -9.46 |
| ss_hot | ugf_dm_reset_cm1 | 1.854e+07 | 1.523e+07 | x 0.822 |
| ss_hot | pm_cm_reset_cm1 | 106 | 103.4 | -2.51 |
| ss_hot | ugf_cm_reset_cm1 | 4.798e+06 | 4.177e+06 | x 0.871 |
| ss_hot | pm_dm_reset_gap | 126.2 | 116.7 | -9.45 |
| ss_hot | ugf_dm_reset_gap | 1.854e+07 | 1.524e+07 | x 0.822 |
| ss_hot | pm_cm_reset_gap | 106 | 103.8 | -2.13 |
| ss_hot | ugf_cm_reset_gap | 4.797e+06 | 4.224e+06 | x 0.881 |
| ss_hot | pm_dm_reset_cm2 | 125.3 | 116 | -9.29 |
| ss_hot | ugf_dm_reset_cm2 | 1.794e+07 | 1.478e+07 | x 0.824 |
| ss_hot | pm_cm_reset_cm2 | 110.3 | 107.4 | -2.9 |
| ss_hot | ugf_cm_reset_cm2 | 6.307e+06 | 5.601e+06 | x 0.888 |
| ss_hot | pm_dm_integrate_zero | 85.92 | 82.04 | -3.88 |
| ss_hot | ugf_dm_integrate_zero | 4.762e+07 | 2.928e+07 | x 0.615 |
| ss_hot | pm_cm_integrate_zero | 93.26 | 89.16 | -4.1 |
| ss_hot | ugf_cm_integrate_zero | 2.089e+07 | 1.492e+07 | x 0.714 |
| ss_hot | pm_dm_integrate_full | 85.92 | 82.04 | -3.88 |
| ss_hot | ugf_dm_integrate_full | 4.76e+07 | 2.927e+07 | x 0.615 |
| ss_hot | pm_cm_integrate_full | 93.27 | 89.17 | -4.1 |
| ss_hot | ugf_cm_integrate_full | 2.088e+07 | 1.491e+07 | x 0.714 |
| ss_hot | pm_dm_hold_zero | 62.01 | 67.48 | 5.48 |
| ss_hot | ugf_dm_hold_zero | 7.334e+07 | 4.119e+07 | x 0.562 |
| ss_hot | pm_cm_hold_zero | 83 | 83.62 | 0.63 |
| ss_hot | ugf_cm_hold_zero | 3.623e+07 | 2.205e+07 | x 0.608 |
| ss_hot | pm_dm_hold_full | 62.01 | 67.48 | 5.47 |
| ss_hot | ugf_dm_hold_full | 7.33e+07 | 4.118e+07 | x 0.562 |
| ss_hot | pm_cm_hold_full | 83.02 | 83.63 | 0.61 |
| ss_hot | ugf_cm_hold_full | 3.62e+07 | 2.203e+07 | x 0.609 |
| ss_hot | second_pole_hz | 1.38e+08 | 9.937e+07 | x 0.720 |
| ff_cold | supply_current_ma | 0.3563 | 0.3563 | x 1.000 |
| ff_cold | gain_db | 69.58 | 69.58 | 0.0 |
| ff_cold | gain_db@-1.00V | 68.17 | 68.13 | -0.04 |
| ff_cold | gain_db@+0.11V | 69.1 | 69.1 | 0.0 |
| ff_cold | gain_db@+1.22V | 67.51 | 67.55 | 0.05 |
| ff_cold | pm_dm_reset_cm1 | 114 | 108.2 | -5.78 |
| ff_cold | ugf_dm_reset_cm1 | 2.204e+07 | 1.949e+07 | x 0.884 |
| ff_cold | pm_cm_reset_cm1 | 99.55 | 98.33 | -1.22 |
| ff_cold | ugf_cm_reset_cm1 | 7.396e+06 | 6.614e+06 | x 0.894 |
| ff_cold | pm_dm_reset_gap | 114 | 108.2 | -5.77 |
| ff_cold | ugf_dm_reset_gap | 2.204e+07 | 1.949e+07 | x 0.884 |
| ff_cold | pm_cm_reset_gap | 99.54 | 98.7 | -0.84 |
| ff_cold | ugf_cm_reset_gap | 7.392e+06 | 6.695e+06 | x 0.906 |
| ff_cold | pm_dm_reset_cm2 | 113.5 | 107.7 | -5.75 |
| ff_cold | ugf_dm_reset_cm2 | 2.171e+07 | 1.913e+07 | x 0.881 |
| ff_cold | pm_cm_reset_cm2 | 102.9 | 101.4 | -1.6 |
| ff_cold | ugf_cm_reset_cm2 | 9.953e+06 | 9.017e+06 | x 0.906 |
| ff_cold | pm_dm_integrate_zero | 84.03 | 81.82 | -2.21 |
| ff_cold | ugf_dm_integrate_zero | 5.97e+07 | 3.87e+07 | x 0.648 |
| ff_cold | pm_cm_integrate_zero | 89.89 | 86.88 | -3.01 |
| ff_cold | ugf_cm_integrate_zero | 2.758e+07 | 2.056e+07 | x 0.745 |
| ff_cold | pm_dm_integrate_full | 84.02 | 81.82 | -2.2 |
| ff_cold | ugf_dm_integrate_full | 5.969e+07 | 3.87e+07 | x 0.648 |
| ff_cold | pm_cm_integrate_full | 89.9 | 86.89 | -3.01 |
| ff_cold | ugf_cm_integrate_full | 2.757e+07 | 2.055e+07 | x 0.745 |
| ff_cold | pm_dm_hold_zero | 63.86 | 70.13 | 6.27 |
| ff_cold | ugf_dm_hold_zero | 1.022e+08 | 5.726e+07 | x 0.560 |
| ff_cold | pm_cm_hold_zero | 82.62 | 82.88 | 0.26 |
| ff_cold | ugf_cm_hold_zero | 4.853e+07 | 3.046e+07 | x 0.628 |
| ff_cold | pm_dm_hold_full | 63.86 | 70.12 | 6.27 |
| ff_cold | ugf_dm_hold_full | 1.022e+08 | 5.725e+07 | x 0.560 |
| ff_cold | pm_cm_hold_full | 82.64 | 82.89 | 0.25 |
| ff_cold | ugf_cm_hold_full | 4.851e+07 | 3.045e+07 | x 0.628 |
| ff_cold | second_pole_hz | 2.082e+08 | 1.584e+08 | x 0.761 |
