# Input pair

The input pair is the first drawn cell of the integrator's folded-cascode OTA. It is a differential pair of
sg13_hv_pmos or sg13_hv_nmos fingers in common centroid, with a dummy finger at each end of every row and a
closed guard ring that ties the bulk. `layout/input_pair.tcl` draws it in Magic from a parameter file, and
the same parameters write its xschem schematic (`ortho-sizer schematic integrator`), so that both views come from one finger plan
(`lib/pair.tcl`).

![input pair layout](input_pair.png)

The picture shows the default case and is made by `doc/render_layout.py` from `build/gds/input_pair.gds`.

## Floorplan

The fingers stand in two rows. The lower row reads D ABBA ABBA D from left to right and the upper row
D BAAB BAAB D, so that side A and side B share one centroid in both directions. Every finger is a
single-gate device from the kit's Magic generator (`sg13g2::sg13_hv_pmos` or `sg13g2::sg13_hv_nmos`) with
its own diffusion, 0.6 um from the next one. Sharing diffusion between fingers would save area and is left
for a later release.

Each row has a routing channel below it and one above it:

- Sources and drains rise on Metal2 to four Metal3 tracks below the row (s, da, db and the bulk b).
- Gates leave through the poly contact on top, step up to Metal2 through a Via1 0.45 um above the contact and
  reach three Metal3 tracks above the row (ga, gb and b for the dummy gates).
- Five Metal4 straps at the left edge join the tracks of both rows and carry the port labels.
- The bulk tracks run over the ring on both sides and land on its Metal1.

A dummy has its gate, source and drain on the bulk, so it is off in both device types.

For PMOS the ring is n+ tap diffusion (hvnsd) in one NWell that covers the whole cell. For NMOS it is p+ tap
diffusion (hvpsd) in the substrate.

## Ports

| port | function |
|---|---|
| ga, gb | gates of side A and side B |
| da, db | drains of side A and side B |
| s | common source (tail) |
| b | bulk, on the guard ring |

## Parameters

The parameter file holds one `key value` pair a line. `#` starts a comment.

| key | meaning | range |
|---|---|---|
| device | sg13_hv_pmos or sg13_hv_nmos | |
| w | finger width in um | 0.5 to 10, on the 5 nm grid |
| l | gate length in um | 0.40 (PMOS) or 0.45 (NMOS) to 10, on the 5 nm grid |
| fingers | fingers per side | 4 to 64, a multiple of 4 |

The committed default, `tests/cases/input_pair.params`, is PMOS with 2 um fingers, L = 1 um and 8 fingers
a side. It stands in for the sizer's choice until the sizer exists. An unknown key, a missing key, a value
out of range or a count that does not make two ABBA rows stops the generator with a message, and the views
of the last good run stay in `build/`.

## Layout rule check

`layout/check_rules.py` reads the GDS (not the parameters) through KLayout and extracts the connectivity
from diffusion up to Metal4. Its findings are:

| finding | what it means |
|---|---|
| guard ring: missing | no tap diffusion surrounds the fingers |
| guard ring: open | tap diffusion exists but no piece of it encloses every gate |
| guard ring: not contacted | the ring holds no contact |
| guard ring: p+ or n+ around the wrong devices | the ring does not tie the well or substrate of the fingers |
| no dummy at the left or right end | the outermost finger of a row is not tied to the ring on gate, source and drain |
| dummy unlike the finger beside it | the end dummy differs in L or W from its neighbour |

It exits with 0 when the cell is clean, 1 with one line for each finding, and 2 when the file is missing,
can't be read or holds no cell `input_pair`. `make check-layout` runs it on the cell just built.

Two faults in `signoff/integrator.toml` guard the check. `tests/faults/no_guard_ring.patch` drops the ring
from the generator and must be reported as a missing ring, and `tests/faults/no_end_dummies.patch` drops the
dummies from the finger plan and must be reported as a row without its left dummy.

## Sign-off figures

These are the figures of `signoff run signoff/integrator.toml` (signoff 1.6c) on the default case, with the
layout sources of commit 934e113.

| figure | value |
|---|---|
| input_pair.area_um2 | 706.46 |
| input_pair.wiring_fF | 71.14 |
| cell outline | 30.44 x 21.06 um |

DRC, LVS and extraction (with wire resistance, 201 resistors) pass, and both faults are caught. The
specification rows stay open on the pending list because their benches and cells are not built yet.

Outside CI, `signoff run --only drc,lvs` passed once on four more parameter sets with a configuration kept
in `build/`: PMOS 0.5/0.4 um with 4 fingers, PMOS 10/5 um with 8, NMOS 3.5/2.35 um with 16 and PMOS 1/0.6 um
with 32. The first of these failed Metal2 spacing (M2.b) before the gate Via1 was moved up from the poly
contact. The NMOS case of `tests/cases/input_pair_nmos.params` passes DRC, LVS and extraction in the same
way. CI signs off the default case only.
