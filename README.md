# ortho-sizer

ortho-sizer sizes the analog blocks of a gamma-camera PMT read-out channel on IHP SG13G2 for least area
against a fixed specification. It uses only the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) and cap_cmim. For
each block it writes the views that the open analog flow reads (SPICE and xschem schematics, Magic layouts,
LEF, Verilog-A and a CACE datasheet) and proves the block in ngspice and in sign-off after extraction.

The central block is the channel's switched integrator, a fully differential folded-cascode OTA with
switched-capacitor common-mode feedback. Its specification is locked in `signoff/integrator.limits.toml`.

Today the tool builds the device tables of the two 3.3 V devices from ngspice sweeps and answers lookups in
them (`doc/device_tables.md`). From the tables it sizes the integrator's OTA for least area (`doc/ota.md`),
then its SC-CMFB, feedback capacitors and switches, writes every cell as an xschem schematic and proves the
supply current, gain and both phase margins in the op, openloop and loop benches, and the charge gain,
nonlinearity, zero level and gate settling in the clocked linearity and settling benches (`doc/integrator.md`),
and the hold noise, CMRR, PSRR and offset in their own benches (`doc/noise.md`).
`doc/budgets.md` keeps the CPU time of every bench against its share. The
OTA with its input pair is drawn in Magic and taken through sign-off (`doc/input_pair.md`, `doc/ota.md`), and
so are the Cf array, the switches and the SC-CMFB (`doc/integrator.md`, section Layout of the parts), which
puts the loop bench's margin rows on extracted netlists. Everything that the specification asks for and that is not built
yet is listed in `signoff/pending`.

## Set-up

The project runs on a machine with the open analog tools and the IHP kit installed:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows and the faults |
| ngspice 45 | device sweeps, the table accuracy runs and the benches |
| xschem 3.4 | netlisting the schematics that the sizer writes |
| Magic 8.3 | drawing layouts with the kit's device generators |
| KLayout and its Python module | the layout rule check of our own |
| tclsh 8.6 with tcltest | the tool itself and its tests |
| GNU make | the two commands below |

`PDK_ROOT` must point at the folder that holds `ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2`.
`PYTHON_EXE` names a Python with the `klayout` module (default `python3`).

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list, which is the state of this release.

## Use

A newcomer runs exactly two commands from a fresh clone:

```
make        # tables, sizing, schematics and the layouts of every drawn cell, then run sign-off
make test   # the same views, every test, then signoff run whole
```

The tool itself is `bin/ortho-sizer`, and `bin/ortho-sizer help` lists its commands:

| command | does |
|---|---|
| `ortho-sizer tables` | sweeps sg13_hv_nmos and sg13_hv_pmos at every corner and writes `build/tables/` |
| `ortho-sizer lookup DEVICE ...` | prints every table figure of a device at one bias point |
| `ortho-sizer accuracy` | simulates the table accuracy points and compares them with the tables |
| `ortho-sizer size integrator` | sizes the OTA and the parts around it and prints the predicted figures per corner and the worst crossing of each row |
| `ortho-sizer schematic integrator` | writes every cell of the integrator as xschem schematics and symbols and netlists them |
| `ortho-sizer compare integrator` | runs op, openloop and loop at each corner against the prediction |
| `ortho-sizer bench noise [--cycles trnoise]` | writes the noise bench from the integrator netlist, one noise source for each group of fingers: trnoise in its static windows, trrandom in its cycles (or trnoise, for the check outside sign-off) |
| `ortho-sizer bench loop` | writes into the loop bench the capacitance that the tile's extraction adds between the four cells that the bench wires itself |
| `ortho-sizer layout input_pair --params FILE` | draws the input pair from a parameter file |
| `ortho-sizer layout ota --sizing FILE` | draws the OTA of a sizing, the input pair placed on top |
| `ortho-sizer layout CELL --sizing FILE` | draws `cf_array`, `int_switches` or `sc_cmfb` of a sizing, or the `integrator` tile from the four drawn cells |

`make check-ota` runs the op, openloop and loop benches at every corner and compares them with the sizing.
`make check-integrator` runs the clocked transient from uncharged capacitors, its DC-aided hold point and the
step response at tt on the schematic and on the extracted tile, the full-scale residue and nine charges of the linearity bench at tt, ss_hot and ff_cold,
the linearity bench's warm-up from uncharged capacitors at tt, the noise bench with the pre-charge switches'
sources alone and with the track switches' alone at tt, its cycles with trnoise sources at tt, the planted
doubling of the pre-charge sources at tt, and the noise bench's cycles in the frame of the limits at ss_hot
(about half an hour of one core).
`make refusals` applies each deliberate test bug of `tests/cases/refusals` (wrong answers of the sizer's bias
refusals, its device forms and the extracted-cell check of `ortho-sizer compare`) to a copy of the tree and
requires the tests that guard it to fail, about 15 minutes of one core.
`make crossings` runs op, openloop, loop and linearity at the sixteen crossings of the supply, temperature and
capacitor ranges on the schematic and writes their table with the sizer's predictions to `doc/crossings.md`.
It runs outside CI.
`make time-benches` times one run of each bench at tt, on the schematic and with the extracted OTA.
`make extraction` runs op, openloop and loop at every corner on the schematic and on the extracted tile (the
loop bench on the four extracted cells with the tile's wiring) and writes the shift of each figure to `doc/extraction.md`. It runs outside CI.
`make extraction-cells` extracts the OTA and the three cells around it and runs loop and linearity at tt on
the schematic, with the extracted OTA and with all four extracted, measures both Cf of the extracted array
against their units by hand, and runs cmrr at the 30 tt samples with the schematic and the extracted array; it
writes `doc/cells_extraction.md` and runs outside CI.
`make extraction-tile` extracts the integrator tile and compares the capacitance from each output to vss with
the hand figure of its bottom plates over the shield's stripes; it writes `doc/tile_extraction.md` and runs
outside CI.
`make tile-figures` compares the linearity figures of signoff on the extracted tile with a plain ngspice run of
the same deck and netlist, and the reset noise of the pre-charge switches on the tile with kT/C of the drawn
Cf, both at tt; it writes `doc/tile_figures.md` and runs outside CI (about 6 minutes on two cores after the views).
`make check-layout` runs the layout rule check on the input pair, the OTA, the Cf array, the switches, the
SC-CMFB and the tile with its shield, and `make picture` draws the pictures of their layouts in `doc/`.
`make JOBS=N` sets how many ngspice runs go side by side (default: the cores of the machine).

## Folders

| folder | holds |
|---|---|
| `bin/` | the `ortho-sizer` entry script |
| `lib/` | Tcl packages: parameter files, finger plans of rows, the floorplans of the pair, the OTA, the Cf array, the switch cells and the tile, tables, crossings, lookup, runs, sizer, OTA and integrator cells, loop margins, xschem |
| `spec/` | design choices the sizer reads beside the locked limits |
| `xschem/` | schematics and symbols written by the sizer, compared by signoff with those just built |
| `benches/` | plain ngspice testbenches that signoff runs; `benches/checks/` holds the check decks of `make check-integrator` and the scripts of `make crossings`, `make extraction`, `make extraction-cells`, `make extraction-tile`, `make tile-figures` and `make time-benches` |
| `layout/` | Magic Tcl generators (the row generator, the input pair, the OTA, the Cf array, the switches, the SC-CMFB and the integrator tile) and the layout rule check |
| `signoff/` | `integrator.toml`, the locked limits copy and the pending list |
| `tests/` | tcltest files, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` patches |
| `doc/` | design notes, the design review table and run reports |
| `build/` | everything generated; ignored by git |

## Tests

`make test` builds the device tables, the sizing and the views, runs `tests/all.tcl` and then `signoff run signoff/integrator.toml`. A test that fails and is
listed as a `miss:` row in `signoff/pending` is printed as a listed miss and does not fail the run. A
listed miss that passes again fails the run until its row is removed.
