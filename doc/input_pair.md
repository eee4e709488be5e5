# Input pair

The input pair is the differential pair of the integrator's folded-cascode OTA, sg13_hv_pmos or
sg13_hv_nmos fingers in common centroid with a dummy at each end of every row and a closed guard ring that
ties the bulk. `layout/input_pair.tcl` draws it in Magic from a parameter file through the row generator that
also draws the rest of the OTA (`layout/rows.tcl`, `layout/pair_cell.tcl`), and the same finger plan
(`lib/pair.tcl` on `lib/rows.tcl`) writes its xschem schematic (`ortho-sizer schematic integrator`), so both
views hold the same devices.

![input pair layout](input_pair.png)

The picture shows the pair of the committed sizing (PMOS, 52 fingers of 2 × 0.5 µm a side) and is made by
`doc/render_layout.py` from `build/gds/input_pair.gds` (`make picture`).

## Floorplan

The fingers stand in two rows of shared diffusion. Each row is one kit device of many fingers
(`sg13g2::sg13_hv_pmos` or `sg13g2::sg13_hv_nmos`, a gate contact on top of each finger), so neighbouring
fingers share the strip between them. The two sides come in units of two fingers around a drain strip
(s, d, s), and the units of both sides share the source strips. In the lower row the units are spread as
evenly as their counts allow over the left half of the pair, and the upper row holds the right half, which is
the lower row read backwards. Each side therefore has its centroid on the pair's centre in both directions.

A dummy stands at both ends of each row. Its two strips are the row's end strip (the common source s), so it
is shorted, and its gate is on the bulk b, so it is off. The schematic holds the dummies as devices (XMD),
because the layout shares their diffusion with the row.

Each strip carries Metal1 and reaches the Metal2 track of its net through Via1. Three tracks run over the
diffusion of a 2 µm finger (s, da, db) and more go below it when a row has more nets. Each gate rises in
Metal1 from its contact to a Metal2 track above the row (ga, gb, and b for the dummies). Every track runs left
over the ring to a Metal3 line of its net. The six lines stand side by side at the left edge and run the
height of the cell, so that a cell above or below can continue them, as the OTA does. Metal4 and above are
free.

For PMOS the ring is n+ tap diffusion (hvnsd) in one NWell over the whole cell. For NMOS it is p+ tap
diffusion (hvpsd) in the substrate. Metal2 ties the ring's lower left corner to the b line.

## Ports

| port | function |
|---|---|
| ga, gb | gates of side A and side B |
| da, db | drains of side A and side B |
| s | common source (tail) |
| b | bulk, on the guard ring and the dummy gates |

Each port is labelled on the top of its Metal3 line.

## Parameters

The parameter file holds one `key value` pair a line. `#` starts a comment.

| key | meaning | range |
|---|---|---|
| device | sg13_hv_pmos or sg13_hv_nmos | |
| w | finger width in um | 2 or 4, the widths the generator draws |
| l | gate length in um | 0.40 (PMOS) or 0.45 (NMOS) to 10, on the 5 nm grid |
| fingers | fingers per side | 4 to 64, a multiple of 4 |

`make` draws the pair of the sizing (`build/integrator/input_pair.params`). The tests also draw
`tests/cases/input_pair.params` (PMOS, 2 × 1 µm, 8 fingers a side) and `tests/cases/input_pair_nmos.params`
(NMOS, 4 × 0.45 µm, 4 fingers a side). An unknown key, a missing key, a value out of range, a width the
generator does not draw or a count that does not make two mirrored rows stops the generator with a message,
and the views of the last good run stay in `build/`.

## Layout rule check

`layout/check_rules.py` reads the GDS (not the parameters) through KLayout and extracts the connectivity
from diffusion up to Metal4. It judges the pair and the OTA alike (*Integrator OTA*, section Layout). Its
findings are:

| finding | what it means |
|---|---|
| guard ring: missing | no tap diffusion surrounds the fingers |
| guard ring: open | tap diffusion exists but no closed piece of it encloses the gates |
| guard ring: not contacted | the ring holds no contact |
| guard ring: p+ or n+ around the wrong devices | the ring does not tie the well or substrate of the fingers |
| no dummy at the left or right end | the outermost finger of a row is not shorted with its gate on the ring's net |
| dummy unlike the finger beside it | the end dummy differs in L or W from its neighbour |

It exits with 0 when the cell is clean, 1 with one line for each finding, and 2 when the file is missing,
can't be read or holds no such cell. `make check-layout` runs it on the pair and the OTA just built.

Two faults in `signoff/integrator.toml` guard the check on the pair. `tests/faults/no_guard_ring.patch`
draws no ring and must be reported as a missing ring, and `tests/faults/no_end_dummies.patch` drops the
dummies from the pair's finger plan and must be reported as a row without its left dummy.

## Sign-off figures

These are the figures of `signoff run signoff/integrator.toml` (signoff 1.6c) in the CI run of commit 9874507,
on the pair of the committed sizing.

| figure | value |
|---|---|
| input_pair.area_um2 | 834.33 |
| input_pair.wiring_fF | 155.51 |
| cell outline | 56.68 x 14.72 um, NWell included |

DRC, LVS and extraction pass; the RC netlist holds 108 devices, 595 resistors and 82 capacitors. The pair of
single fingers on their own diffusion that the earlier generator drew for the same sizing had an outline of
103.76 x 21.06 µm, 2,185 µm² (*Integrator OTA*, section Margins, at commit 9b8767b). Both faults of the pair and
both of the OTA are caught. The NMOS case of `tests/cases/input_pair_nmos.params` (4 µm fingers) passed DRC
and LVS once outside CI with a configuration of its own, on the generator as committed in 9874507; CI signs off the pair of the sizing only.
