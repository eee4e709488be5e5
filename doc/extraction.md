# Extraction shift

Written by `benches/checks/extraction.tcl` (`make extraction`) at commit 4ed6c68; never edit it.
The op, openloop and loop benches ran at each corner of the limits on the schematic, then with the
extracted netlists of ota (Magic's RC extraction by `signoff extract`) in place of
their schematics and every other cell as in the schematic, in 290 s with 3 runs at a time.

## Gain and least margins

| corner | gain schematic (dB) | gain extracted (dB) | shift | DM margin schematic (deg) | DM extracted | shift | CM margin schematic (deg) | CM extracted | shift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 69.45 | 69.21 | -0.24 | 67.21 (hold_zero) | 65.17 (hold_full) | -2.04 | 82.76 (hold_zero) | 82.29 (hold_zero) | -0.47 |
| ss_hot | 69.29 | 69.06 | -0.23 | 66.88 (hold_zero) | 64.78 (hold_full) | -2.10 | 82.80 (hold_zero) | 82.48 (hold_zero) | -0.32 |
| ff_cold | 69.58 | 69.34 | -0.24 | 67.06 (hold_zero) | 65.07 (hold_full) | -1.99 | 82.45 (hold_zero) | 81.75 (hold_zero) | -0.70 |

## Every figure

Gains and margins shift by a difference, currents and frequencies by a ratio.

| corner | figure | schematic | extracted | shift |
|---|---|---|---|---|
| tt | supply_current_ma | 0.341 | 0.3425 | x 1.004 |
| tt | gain_db | 69.45 | 69.21 | -0.24 |
| tt | gain_db@-1.00V | 67.88 | 67.64 | -0.24 |
| tt | gain_db@+0.11V | 68.94 | 68.7 | -0.24 |
| tt | gain_db@+1.22V | 67.07 | 66.82 | -0.25 |
| tt | pm_dm_reset_cm1 | 121.6 | 120.1 | -1.48 |
| tt | ugf_dm_reset_cm1 | 1.923e+07 | 1.891e+07 | x 0.983 |
| tt | pm_cm_reset_cm1 | 102.9 | 102.5 | -0.31 |
| tt | ugf_cm_reset_cm1 | 5.93e+06 | 5.573e+06 | x 0.940 |
| tt | pm_dm_reset_gap | 121.6 | 120.1 | -1.48 |
| tt | ugf_dm_reset_gap | 1.923e+07 | 1.891e+07 | x 0.983 |
| tt | pm_cm_reset_gap | 102.8 | 102.5 | -0.36 |
| tt | ugf_cm_reset_gap | 5.927e+06 | 5.571e+06 | x 0.940 |
| tt | pm_dm_reset_cm2 | 120.9 | 119.5 | -1.44 |
| tt | ugf_dm_reset_cm2 | 1.886e+07 | 1.855e+07 | x 0.983 |
| tt | pm_cm_reset_cm2 | 107.1 | 106.6 | -0.53 |
| tt | ugf_cm_reset_cm2 | 8.022e+06 | 7.629e+06 | x 0.951 |
| tt | pm_dm_integrate_zero | 88.33 | 86.01 | -2.31 |
| tt | ugf_dm_integrate_zero | 5.294e+07 | 5.049e+07 | x 0.954 |
| tt | pm_cm_integrate_zero | 91.64 | 91.01 | -0.63 |
| tt | ugf_cm_integrate_zero | 2.405e+07 | 2.3e+07 | x 0.956 |
| tt | pm_dm_integrate_full | 88.32 | 86.01 | -2.32 |
| tt | ugf_dm_integrate_full | 5.292e+07 | 5.047e+07 | x 0.954 |
| tt | pm_cm_integrate_full | 91.65 | 91.01 | -0.64 |
| tt | ugf_cm_integrate_full | 2.404e+07 | 2.299e+07 | x 0.956 |
| tt | pm_dm_hold_zero | 67.21 | 65.17 | -2.04 |
| tt | ugf_dm_hold_zero | 8.678e+07 | 8.094e+07 | x 0.933 |
| tt | pm_cm_hold_zero | 82.76 | 82.29 | -0.47 |
| tt | ugf_cm_hold_zero | 4.217e+07 | 3.97e+07 | x 0.941 |
| tt | pm_dm_hold_full | 67.21 | 65.17 | -2.04 |
| tt | ugf_dm_hold_full | 8.674e+07 | 8.091e+07 | x 0.933 |
| tt | pm_cm_hold_full | 82.78 | 82.3 | -0.48 |
| tt | ugf_cm_hold_full | 4.215e+07 | 3.968e+07 | x 0.941 |
| tt | second_pole_hz | 2.065e+08 | 1.75e+08 | x 0.847 |
| ss_hot | supply_current_ma | 0.3312 | 0.3325 | x 1.004 |
| ss_hot | gain_db | 69.29 | 69.06 | -0.23 |
| ss_hot | gain_db@-1.00V | 67.45 | 67.21 | -0.23 |
| ss_hot | gain_db@+0.11V | 68.73 | 68.51 | -0.22 |
| ss_hot | gain_db@+1.22V | 66.36 | 66.12 | -0.24 |
| ss_hot | pm_dm_reset_cm1 | 127.9 | 126.2 | -1.75 |
| ss_hot | ugf_dm_reset_cm1 | 1.868e+07 | 1.818e+07 | x 0.973 |
| ss_hot | pm_cm_reset_cm1 | 106.2 | 105.7 | -0.52 |
| ss_hot | ugf_cm_reset_cm1 | 4.899e+06 | 4.6e+06 | x 0.939 |
| ss_hot | pm_dm_reset_gap | 127.9 | 126.2 | -1.75 |
| ss_hot | ugf_dm_reset_gap | 1.868e+07 | 1.818e+07 | x 0.973 |
| ss_hot | pm_cm_reset_gap | 106.2 | 105.6 | -0.58 |
| ss_hot | ugf_cm_reset_gap | 4.897e+06 | 4.599e+06 | x 0.939 |
| ss_hot | pm_dm_reset_cm2 | 127.1 | 125.4 | -1.68 |
| ss_hot | ugf_dm_reset_cm2 | 1.81e+07 | 1.765e+07 | x 0.975 |
| ss_hot | pm_cm_reset_cm2 | 111 | 110.3 | -0.74 |
| ss_hot | ugf_cm_reset_cm2 | 6.577e+06 | 6.247e+06 | x 0.950 |
| ss_hot | pm_dm_integrate_zero | 89.48 | 87 | -2.48 |
| ss_hot | ugf_dm_integrate_zero | 4.841e+07 | 4.585e+07 | x 0.947 |
| ss_hot | pm_cm_integrate_zero | 93.33 | 92.62 | -0.71 |
| ss_hot | ugf_cm_integrate_zero | 2.137e+07 | 2.037e+07 | x 0.953 |
| ss_hot | pm_dm_integrate_full | 89.48 | 87 | -2.48 |
| ss_hot | ugf_dm_integrate_full | 4.838e+07 | 4.583e+07 | x 0.947 |
| ss_hot | pm_cm_integrate_full | 93.33 | 92.62 | -0.71 |
| ss_hot | ugf_cm_integrate_full | 2.135e+07 | 2.036e+07 | x 0.954 |
| ss_hot | pm_dm_hold_zero | 66.88 | 64.78 | -2.1 |
| ss_hot | ugf_dm_hold_zero | 7.475e+07 | 6.968e+07 | x 0.932 |
| ss_hot | pm_cm_hold_zero | 82.8 | 82.48 | -0.32 |
| ss_hot | ugf_cm_hold_zero | 3.708e+07 | 3.486e+07 | x 0.940 |
| ss_hot | pm_dm_hold_full | 66.88 | 64.78 | -2.1 |
| ss_hot | ugf_dm_hold_full | 7.472e+07 | 6.964e+07 | x 0.932 |
| ss_hot | pm_cm_hold_full | 82.82 | 82.48 | -0.34 |
| ss_hot | ugf_cm_hold_full | 3.705e+07 | 3.484e+07 | x 0.940 |
| ss_hot | second_pole_hz | 1.751e+08 | 1.479e+08 | x 0.845 |
| ff_cold | supply_current_ma | 0.3563 | 0.3582 | x 1.005 |
| ff_cold | gain_db | 69.58 | 69.34 | -0.24 |
| ff_cold | gain_db@-1.00V | 68.17 | 67.93 | -0.25 |
| ff_cold | gain_db@+0.11V | 69.1 | 68.86 | -0.24 |
| ff_cold | gain_db@+1.22V | 67.51 | 67.26 | -0.24 |
| ff_cold | pm_dm_reset_cm1 | 115 | 113.7 | -1.27 |
| ff_cold | ugf_dm_reset_cm1 | 2.209e+07 | 2.182e+07 | x 0.988 |
| ff_cold | pm_cm_reset_cm1 | 99.68 | 99.66 | -0.02 |
| ff_cold | ugf_cm_reset_cm1 | 7.531e+06 | 7.087e+06 | x 0.941 |
| ff_cold | pm_dm_reset_gap | 115 | 113.7 | -1.27 |
| ff_cold | ugf_dm_reset_gap | 2.209e+07 | 2.182e+07 | x 0.988 |
| ff_cold | pm_cm_reset_gap | 99.68 | 99.59 | -0.09 |
| ff_cold | ugf_cm_reset_gap | 7.528e+06 | 7.084e+06 | x 0.941 |
| ff_cold | pm_dm_reset_cm2 | 114.4 | 113.2 | -1.24 |
| ff_cold | ugf_dm_reset_cm2 | 2.178e+07 | 2.151e+07 | x 0.988 |
| ff_cold | pm_cm_reset_cm2 | 103.4 | 103.1 | -0.33 |
| ff_cold | ugf_cm_reset_cm2 | 1.033e+07 | 9.826e+06 | x 0.951 |
| ff_cold | pm_dm_integrate_zero | 86.16 | 84.03 | -2.13 |
| ff_cold | ugf_dm_integrate_zero | 6.02e+07 | 5.774e+07 | x 0.959 |
| ff_cold | pm_cm_integrate_zero | 89.91 | 89.36 | -0.56 |
| ff_cold | ugf_cm_integrate_zero | 2.815e+07 | 2.704e+07 | x 0.961 |
| ff_cold | pm_dm_integrate_full | 86.16 | 84.03 | -2.13 |
| ff_cold | ugf_dm_integrate_full | 6.019e+07 | 5.773e+07 | x 0.959 |
| ff_cold | pm_cm_integrate_full | 89.92 | 89.36 | -0.56 |
| ff_cold | ugf_cm_integrate_full | 2.814e+07 | 2.703e+07 | x 0.961 |
| ff_cold | pm_dm_hold_zero | 67.06 | 65.08 | -1.99 |
| ff_cold | ugf_dm_hold_zero | 1.033e+08 | 9.646e+07 | x 0.934 |
| ff_cold | pm_cm_hold_zero | 82.45 | 81.75 | -0.7 |
| ff_cold | ugf_cm_hold_zero | 4.962e+07 | 4.683e+07 | x 0.944 |
| ff_cold | pm_dm_hold_full | 67.06 | 65.07 | -1.99 |
| ff_cold | ugf_dm_hold_full | 1.033e+08 | 9.643e+07 | x 0.934 |
| ff_cold | pm_cm_hold_full | 82.46 | 81.75 | -0.71 |
| ff_cold | ugf_cm_hold_full | 4.96e+07 | 4.681e+07 | x 0.944 |
| ff_cold | second_pole_hz | 2.441e+08 | 2.076e+08 | x 0.850 |
