# Extraction shift of the cells around the OTA

Written by `benches/checks/cells.tcl` (`make extraction-cells`) at commit 04895b2; never edit it.
The loop and linearity benches ran at tt on the schematic, with the extracted OTA, and with the extracted
OTA, cf_array, int_switches and sc_cmfb (`signoff extract`, 514 resistors and 860 capacitors),
every other cell as in the schematic; then both Cf of the extracted array by an AC run, and the cmrr bench at
tt samples 1 to 30 with the schematic array and with the extracted one. 145 s with 6 runs at a time.

## Loop and linearity at tt

| figure | schematic | OTA extracted | all four extracted | shift of the three cells |
|---|---|---|---|---|
| least DM margin (deg) | 67.4521 | 64.9260 | 68.4603 | +3.5343 |
| least CM margin (deg) | 83.0370 | 81.5366 | 82.1039 | +0.5673 |
| charge gain (mV/pC) | 257.9615 | 257.9580 | 257.4564 | x 0.9981 |
| zero level (V) | -1.0036 | -1.0036 | -1.0161 | -0.0125 |
| nonlinearity (%) | 0.0007 | 0.0017 | 0.0040 | +0.0023 |

## Cf of the extracted array

By hand, 8 units of 25.36 um at 1.5 fF/um2 and 40 aF/um give 7.7500 pF a side.

| side | extracted (pF) | against hand | within 2 % |
|---|---|---|---|
| a | 7.7765 | 1.0034 | yes |
| b | 7.7695 | 1.0025 | yes |

## CMRR at the tt samples

| array | least (dB) | at sample | mean (dB) |
|---|---|---|---|
| schematic | 59.89 | 14 | 65.99 |
| extracted | 53.22 | 11 | 54.51 |
