# Extraction shift

Written by `benches/checks/extraction.tcl` (`make extraction`) at commit cd9d3b3; never edit it.
The op, openloop and loop benches ran at each corner of the limits on the schematic, then with the
extracted netlists of ota (`signoff extract`, 0 resistors and 98 capacitors) in place of
their schematics and every other cell as in the schematic, in 154 s with 3 runs at a time.

## Gain and least margins

| corner | gain schematic (dB) | gain extracted (dB) | shift | DM margin schematic (deg) | DM extracted | shift | CM margin schematic (deg) | CM extracted | shift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 69.45 | 69.45 | +0.00 | 67.21 (hold_zero) | 64.69 (hold_zero) | -2.53 | 82.76 (hold_zero) | 81.28 (hold_zero) | -1.49 |
| ss_hot | 69.29 | 69.28 | -0.01 | 66.88 (hold_zero) | 64.20 (hold_zero) | -2.68 | 82.80 (hold_zero) | 81.44 (hold_zero) | -1.36 |
| ff_cold | 69.58 | 69.58 | +0.00 | 67.06 (hold_zero) | 64.65 (hold_full) | -2.41 | 82.45 (hold_zero) | 80.73 (hold_zero) | -1.72 |

## Every figure

Gains and margins shift by a difference, currents and frequencies by a ratio.

| corner | figure | schematic | extracted | shift |
|---|---|---|---|---|
| tt | supply_current_ma | 0.341 | 0.341 | x 1.000 |
| tt | gain_db | 69.45 | 69.45 | 0.0 |
| tt | gain_db@-1.00V | 67.88 | 67.88 | -0.0 |
| tt | gain_db@+0.11V | 68.94 | 68.93 | -0.01 |
| tt | gain_db@+1.22V | 67.07 | 67.07 | 0.0 |
| tt | pm_dm_reset_cm1 | 121.6 | 119.7 | -1.87 |
| tt | ugf_dm_reset_cm1 | 1.923e+07 | 1.879e+07 | x 0.977 |
| tt | pm_cm_reset_cm1 | 102.9 | 102.5 | -0.32 |
| tt | ugf_cm_reset_cm1 | 5.93e+06 | 5.674e+06 | x 0.957 |
| tt | pm_dm_reset_gap | 121.6 | 119.7 | -1.87 |
| tt | ugf_dm_reset_gap | 1.923e+07 | 1.879e+07 | x 0.977 |
| tt | pm_cm_reset_gap | 102.8 | 102.5 | -0.32 |
| tt | ugf_cm_reset_gap | 5.927e+06 | 5.674e+06 | x 0.957 |
| tt | pm_dm_reset_cm2 | 120.9 | 119.1 | -1.82 |
| tt | ugf_dm_reset_cm2 | 1.886e+07 | 1.844e+07 | x 0.977 |
| tt | pm_cm_reset_cm2 | 107.1 | 106.6 | -0.47 |
| tt | ugf_cm_reset_cm2 | 8.022e+06 | 7.795e+06 | x 0.972 |
| tt | pm_dm_integrate_zero | 88.33 | 85.44 | -2.89 |
| tt | ugf_dm_integrate_zero | 5.294e+07 | 4.989e+07 | x 0.942 |
| tt | pm_cm_integrate_zero | 91.64 | 90.11 | -1.54 |
| tt | ugf_cm_integrate_zero | 2.405e+07 | 2.312e+07 | x 0.961 |
| tt | pm_dm_integrate_full | 88.32 | 85.44 | -2.89 |
| tt | ugf_dm_integrate_full | 5.292e+07 | 4.987e+07 | x 0.942 |
| tt | pm_cm_integrate_full | 91.65 | 90.11 | -1.54 |
| tt | ugf_cm_integrate_full | 2.404e+07 | 2.311e+07 | x 0.961 |
| tt | pm_dm_hold_zero | 67.21 | 64.69 | -2.53 |
| tt | ugf_dm_hold_zero | 8.678e+07 | 7.961e+07 | x 0.917 |
| tt | pm_cm_hold_zero | 82.76 | 81.28 | -1.49 |
| tt | ugf_cm_hold_zero | 4.217e+07 | 3.939e+07 | x 0.934 |
| tt | pm_dm_hold_full | 67.21 | 64.69 | -2.53 |
| tt | ugf_dm_hold_full | 8.674e+07 | 7.957e+07 | x 0.917 |
| tt | pm_cm_hold_full | 82.78 | 81.28 | -1.5 |
| tt | ugf_cm_hold_full | 4.215e+07 | 3.937e+07 | x 0.934 |
| tt | second_pole_hz | 2.065e+08 | 1.683e+08 | x 0.815 |
| ss_hot | supply_current_ma | 0.3312 | 0.3312 | x 1.000 |
| ss_hot | gain_db | 69.29 | 69.28 | -0.01 |
| ss_hot | gain_db@-1.00V | 67.45 | 67.44 | -0.0 |
| ss_hot | gain_db@+0.11V | 68.73 | 68.73 | 0.0 |
| ss_hot | gain_db@+1.22V | 66.36 | 66.36 | 0.0 |
| ss_hot | pm_dm_reset_cm1 | 127.9 | 125.7 | -2.21 |
| ss_hot | ugf_dm_reset_cm1 | 1.868e+07 | 1.801e+07 | x 0.964 |
| ss_hot | pm_cm_reset_cm1 | 106.2 | 105.7 | -0.51 |
| ss_hot | ugf_cm_reset_cm1 | 4.899e+06 | 4.675e+06 | x 0.954 |
| ss_hot | pm_dm_reset_gap | 127.9 | 125.7 | -2.21 |
| ss_hot | ugf_dm_reset_gap | 1.868e+07 | 1.801e+07 | x 0.964 |
| ss_hot | pm_cm_reset_gap | 106.2 | 105.7 | -0.51 |
| ss_hot | ugf_cm_reset_gap | 4.897e+06 | 4.674e+06 | x 0.955 |
| ss_hot | pm_dm_reset_cm2 | 127.1 | 124.9 | -2.14 |
| ss_hot | ugf_dm_reset_cm2 | 1.81e+07 | 1.751e+07 | x 0.967 |
| ss_hot | pm_cm_reset_cm2 | 111 | 110.4 | -0.65 |
| ss_hot | ugf_cm_reset_cm2 | 6.577e+06 | 6.371e+06 | x 0.969 |
| ss_hot | pm_dm_integrate_zero | 89.48 | 86.36 | -3.12 |
| ss_hot | ugf_dm_integrate_zero | 4.841e+07 | 4.521e+07 | x 0.934 |
| ss_hot | pm_cm_integrate_zero | 93.33 | 91.7 | -1.63 |
| ss_hot | ugf_cm_integrate_zero | 2.137e+07 | 2.042e+07 | x 0.956 |
| ss_hot | pm_dm_integrate_full | 89.48 | 86.36 | -3.12 |
| ss_hot | ugf_dm_integrate_full | 4.838e+07 | 4.519e+07 | x 0.934 |
| ss_hot | pm_cm_integrate_full | 93.33 | 91.7 | -1.63 |
| ss_hot | ugf_cm_integrate_full | 2.135e+07 | 2.041e+07 | x 0.956 |
| ss_hot | pm_dm_hold_zero | 66.88 | 64.2 | -2.68 |
| ss_hot | ugf_dm_hold_zero | 7.475e+07 | 6.845e+07 | x 0.916 |
| ss_hot | pm_cm_hold_zero | 82.8 | 81.44 | -1.36 |
| ss_hot | ugf_cm_hold_zero | 3.708e+07 | 3.451e+07 | x 0.931 |
| ss_hot | pm_dm_hold_full | 66.88 | 64.2 | -2.68 |
| ss_hot | ugf_dm_hold_full | 7.472e+07 | 6.841e+07 | x 0.916 |
| ss_hot | pm_cm_hold_full | 82.82 | 81.45 | -1.37 |
| ss_hot | ugf_cm_hold_full | 3.705e+07 | 3.448e+07 | x 0.931 |
| ss_hot | second_pole_hz | 1.751e+08 | 1.416e+08 | x 0.809 |
| ff_cold | supply_current_ma | 0.3563 | 0.3563 | x 1.000 |
| ff_cold | gain_db | 69.58 | 69.58 | 0.0 |
| ff_cold | gain_db@-1.00V | 68.17 | 68.17 | -0.0 |
| ff_cold | gain_db@+0.11V | 69.1 | 69.1 | 0.0 |
| ff_cold | gain_db@+1.22V | 67.51 | 67.51 | 0.0 |
| ff_cold | pm_dm_reset_cm1 | 115 | 113.3 | -1.61 |
| ff_cold | ugf_dm_reset_cm1 | 2.209e+07 | 2.17e+07 | x 0.982 |
| ff_cold | pm_cm_reset_cm1 | 99.68 | 99.6 | -0.08 |
| ff_cold | ugf_cm_reset_cm1 | 7.531e+06 | 7.238e+06 | x 0.961 |
| ff_cold | pm_dm_reset_gap | 115 | 113.3 | -1.61 |
| ff_cold | ugf_dm_reset_gap | 2.209e+07 | 2.17e+07 | x 0.982 |
| ff_cold | pm_cm_reset_gap | 99.68 | 99.6 | -0.08 |
| ff_cold | ugf_cm_reset_gap | 7.528e+06 | 7.237e+06 | x 0.961 |
| ff_cold | pm_dm_reset_cm2 | 114.4 | 112.9 | -1.58 |
| ff_cold | ugf_dm_reset_cm2 | 2.178e+07 | 2.14e+07 | x 0.983 |
| ff_cold | pm_cm_reset_cm2 | 103.4 | 103.1 | -0.32 |
| ff_cold | ugf_cm_reset_cm2 | 1.033e+07 | 1.007e+07 | x 0.975 |
| ff_cold | pm_dm_integrate_zero | 86.16 | 83.56 | -2.6 |
| ff_cold | ugf_dm_integrate_zero | 6.02e+07 | 5.713e+07 | x 0.949 |
| ff_cold | pm_cm_integrate_zero | 89.91 | 88.42 | -1.49 |
| ff_cold | ugf_cm_integrate_zero | 2.815e+07 | 2.727e+07 | x 0.969 |
| ff_cold | pm_dm_integrate_full | 86.16 | 83.55 | -2.6 |
| ff_cold | ugf_dm_integrate_full | 6.019e+07 | 5.711e+07 | x 0.949 |
| ff_cold | pm_cm_integrate_full | 89.92 | 88.42 | -1.5 |
| ff_cold | ugf_cm_integrate_full | 2.814e+07 | 2.726e+07 | x 0.969 |
| ff_cold | pm_dm_hold_zero | 67.06 | 64.65 | -2.41 |
| ff_cold | ugf_dm_hold_zero | 1.033e+08 | 9.493e+07 | x 0.919 |
| ff_cold | pm_cm_hold_zero | 82.45 | 80.73 | -1.72 |
| ff_cold | ugf_cm_hold_zero | 4.962e+07 | 4.659e+07 | x 0.939 |
| ff_cold | pm_dm_hold_full | 67.06 | 64.65 | -2.41 |
| ff_cold | ugf_dm_hold_full | 1.033e+08 | 9.489e+07 | x 0.919 |
| ff_cold | pm_cm_hold_full | 82.46 | 80.73 | -1.73 |
| ff_cold | ugf_cm_hold_full | 4.96e+07 | 4.657e+07 | x 0.939 |
| ff_cold | second_pole_hz | 2.441e+08 | 2.004e+08 | x 0.821 |
