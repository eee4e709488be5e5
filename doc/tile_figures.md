# Linearity and reset noise of the extracted tile

Signoff simulates every bench but the loop bench on the extraction of the integrator tile, with the wiring's
capacitance only. We check two of those simulations at tt. The runs below were made
at commit 656bcd2. This note is written by `benches/checks/figures.tcl` (`make tile-figures`)
and is not edited by hand.

## Linearity against a plain run

`signoff sim signoff/integrator.toml linearity --corner tt --samples 0` ran the linearity bench on the
extracted tile. The deck and cells that signoff wrote for that run were copied to a folder of their own and run
by `ngspice -b` with one thread and the PDK's `.spiceinit`, and the bench's post script read that run. The
signoff figures are those of its table of values, which drops trailing zeros, so the places of the finer print
count. Both runs take the same deck, netlist, models and seed, so they must agree to within one unit in that
last place, which allows a rounding of the last digit. A factor of 2 or a swapped sign fails by far.

| figure | signoff | plain ngspice | difference | last place | verdict |
|---|---|---|---|---|---|
| nonlinearity_pct | 0.001157 | 0.001157 | 0 | 1e-06 | agrees |
| gain_mv_per_pc | 257.00168 | 257.001680 | 0 | 1e-06 | agrees |
| zero_vd_v | -1.025249 | -1.0252490 | 0 | 1e-07 | agrees |

Both runs print every figure alike.

## Reset kT/C on the drawn Cf

`ktc_tile@tt` of `benches/checks/run.tcl` runs the committed noise bench, written from the tile's extraction,
on that extraction with the sources of the pre-charge switches alone, 60 cycles. The extracted devices carry no
schematic names, so the switches are found by their channels, from each virtual ground to its pre-charge level.

Cf is taken from the cap_cmim devices of the extraction with the PDK's ngspice capacitor models at the tt cap
corner: 1.5 fF/µm² (cap_carea of library cap_typ) and 40 aF/µm of perimeter (CJSW of the cmim_core
model). The 4 dummy strips have both plates on one output and are left out. The sizer's Cf, from
its own unit capacitance, is 7.7500 pF. The wiring between each Cf's plates is not
counted, and it would add 0.49 % at most.

| Cf | plates | cap_cmim units | MIM area (µm²) | perimeter (µm) | drawn Cf (pF) | wiring between the plates (fF) |
|---|---|---|---|---|---|---|
| a | vg_n, out_p | 8 | 5145.0 | 811.52 | 7.7500 | 38.0 |
| b | vg_p, out_n | 8 | 5145.0 | 811.52 | 7.7500 | 31.1 |

The hand figure is that of the section Hand checks of *Noise, CMRR, PSRR and offset*. Each pre-charge switch of
resistance R leaves R/(R + 1/gm1) of kT/Cf across its Cf, since the far plate sits on the OTA output, and both
sides add in power. R and gm1 are the sizer's at tt. We hold the run within 20 % of the hand figure, as the
schematic's check does, because 60 cycles know their rms to about 9 % (1 sigma) and a factor of 2 in power moves
it by 41 % up or 29 % down. On the schematic the same check gave 0.88 of its hand figure.

| quantity | value |
|---|---|
| pre-charge switch of Cf a (preset_high) | 1093.4 Ω, share 0.4710 |
| pre-charge switch of Cf b (preset_low) | 1118.6 Ω, share 0.4767 |
| 1/gm1 | 1228.2 Ω |
| temperature | 300.15 K |
| hand figure | 22.51 µV |
| far plate held ideally | 32.70 µV |
| ktc_tile@tt, 60 cycles | 24.09 µV |
| run against hand | 1.070 |

The run lies within the 20 % of the hand figure.
