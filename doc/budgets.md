# Budgets

*ortho-sizer architecture*, section Budgets, gives the sign-off simulations 80 CPU-minutes in all, counted on the extracted
netlist as runs times seconds a run, and splits them into fixed shares. This ledger keeps the share of each
bench, the runs that signoff makes of it, the seconds a run from a timed run, and the CI time that follows on
2 cores. A bench that outgrows its share is shortened, never its rows or their samples.

## Timed runs

`make time-benches` (`benches/checks/time.tcl`) runs each bench once at tt, one run at a time on one core,
first on the schematic netlists and then with every cell that has a layout replaced by its extracted netlist
from `signoff extract`. The table below is that of the release before the OTA was drawn, when only the
single-finger `input_pair` was (108 fingers, 936 resistors and 78 capacitors in its RC netlist); the drawn
OTA's timings are in section The drawn OTA. The machine's timings spread by up to 45 % between runs of the same deck, so
the table gives the median of four timed sets of those netlists (three of `make time-benches`, each
on one core, and one of the same decks two at a time on two cores, timed by `/usr/bin/time` around ngspice
rather than by the script, which agrees with the script's within the spread) and, in brackets, the slowest:

| bench | runs in signoff | schematic (s) | input pair extracted (s) | ratio |
|---|---|---|---|---|
| op | 33 | 1.86 (1.92) | 2.01 (2.06) | 1.08 |
| openloop | 33 | 2.51 (2.53) | 3.37 (3.65) | 1.34 |
| loop | 33 | 17.5 (18.0) | 20.1 (22.6) | 1.15 |
| linearity | 33 | 27.8 (33.6) | 32.3 (37.8) | 1.16 |
| settling, tgate 440 ns | 3 | 8.6 (9.0) | 9.9 (10.7) | 1.16 |
| settling, tgate 20 ns | 3 | 7.7 (9.1) | 9.0 (9.3) | 1.16 |
| noise | 3 | 251.9 | 290.1 | 1.15 |
| cmrr | 30 | 2.48 | 3.25 | 1.31 |
| psrr | 30 | 1.89 | 2.05 | 1.08 |
| offset | 30 | 1.63 | 1.97 | 1.21 |

A sampled row and its `_corners` copy take 33 runs (30 tt samples, tt, ss_hot, ff_cold); rows that read the
same bench share its runs. gate_settling runs at two gates at each corner, 6 runs. hold_noise and
noise_method have no samples, so the noise bench runs at the three corners; the stretch rows cmrr, psrr and
offset_spread have samples and no corner copies, so their benches run at the 30 tt samples. The four new
benches were timed once each by `make time-benches` (`tclsh benches/checks/time.tcl noise cmrr psrr offset`
for the three short ones and `... noise` again for the committed form of the noise bench, one core, with
other runs on other cores); the noise bench's deck is written again from the netlists with the input pair
extracted, since it names the fingers. In plain decks of an earlier form (2 µs static case, 150 ns reset)
`rusage` counted 9,150 time points in the static case and 33,400 in the cycles at tt and ff_cold, 2.0 to 2.3
Newton iterations a point: the noise points, not the circuit, set the step. The loop bench's row is
the median of three timed sets of the committed deck, with the start point of its operating points and its
gap aids of 1 kΩ (see *Integrator*, section Loop bench). Before the start point it took 22 to 25 s on the
schematic and 31 to 36 s with the input pair extracted, most of it in operating points solved by gmin stepping
(12 of 29 on the schematic, all 29 with the input pair extracted). That is at tt; mismatch moves the start
point, and in the spec group of `signoff run` 15 of the 30 tt samples still take gmin stepping in four
operating points. Re-run alone, such a sample (tt sample 1) took 25.2 s against 18.8 s for one without (tt
sample 3), so the ledger counts 15 loop runs 6.5 s longer, on the extracted netlist too.

## Shares

CPU-minutes are runs times the median seconds (the slowest timings in brackets). The projection for every
cell drawn assumes that every MOS device of the integrator, once drawn, adds to a run what a device of the
input pair adds today: the increase of each run times 502/108, the MOS devices of the integrator over those of
the pair. It is a linear projection, not a proven bound: the cost of a larger RC netlist may grow faster than
linearly, and a cell with fewer RC elements a device than the pair costs less. Magic extracts one device per
finger, as the schematic already has, so the projection scales the RC elements and their effect on the
operating points.

| share | budget (CPU-min) | schematic | input pair extracted | projected, every cell drawn |
|---|---|---|---|---|
| op, openloop, loop | 20 | 13.7 | 15.6 (17.2) | 24.1 |
| linearity | 25 | 15.3 | 17.8 (20.8) | 26.9 |
| noise | 10 | 12.6 | 14.5 | 21.5 |
| cmrr, psrr, offset | 10 | 3.0 | 3.6 | 6.0 |
| settling | 5 | 0.8 | 0.9 (1.0) | 1.4 |
| W/2 fault | 5 | not built | not built | |
| held back | 5 | | | |
| all | 80 | 45.4 | 52.4 (57.1) | 79.9 |

With the input pair extracted every built bench but noise stays inside its share; noise takes 14.5 of its 10
CPU-minutes. Its cycles are already cut from the 1.94 µs frame to 180 ns (*Noise, CMRR, PSRR and offset*), and
its 3 µs static case is what keeps the method ratio known to ±3 %; what remains is the cost of the trnoise
points, each a breakpoint after which ngspice cuts the step to a tenth, on 502 devices. Projected with every
cell drawn, op, openloop and loop come to 1.2 times their share, linearity to 1.08 times and noise to 2.2
times, and the benches together to 79.9 CPU-minutes before the W/2 fault's 5, against the 75 of their shares.
Wider fingers are the lever for every bench; the OTA's own extraction replaces the projection. Until then
finding T1 of the third review stays open as `unbuilt:review3:T1`.

The noise bench of the smaller OTA that the sizer's reach gave (6a7e548) was timed once more at commit
c742a9d (`signoff extract` of the input pair, then `tclsh benches/checks/time.tcl noise` on one core): 203.1 s
on the schematic and 249.7 s with the input pair extracted. Its share would then read 10.2 CPU-minutes on the
schematic, 12.5 with the input pair extracted and 21.0 projected by the same 502/108, still over its 10. The
table keeps the timings of the release above until every bench is timed again on the drawn OTA.

## CI time on 2 cores

CI runs the serial work (apt, tables, sizing, views, layouts, unit tests, DRC, LVS, extraction, the layout
faults) and signoff's simulations two at a time. `.ci/run` on a clean clone of d401f7c, pinned to two cores
(`taskset -c 0,1`, empty HOME), took 21.0 minutes: 15.2 in the spec group, whose 30.5 CPU-minutes match the
29.8 of the schematic column above, and 5.8 in the rest. That run had the loop bench's first start point,
before the refresh plates and the gap aids were set; the same run on a clean clone of 7d98dc1, with them, took
18.5 minutes, 13.5 in the spec group. Projected minutes are those 5.8 plus half the
CPU-minutes:

| case | serial | simulation | total |
|---|---|---|---|
| this release, schematic benches | 5.8 | 22.7 | 29 |
| input pair extracted, every bench | 5.8 | 26.2 (28.6) | 32 (34) |
| projected with every cell drawn, every bench, the W/2 fault and the held-back share at 5 each | 5.8 | 45.0 | 51 |

The 60 minutes hold in every case, with 9 minutes to spare in the last. `.ci/run` on a clean clone of d4b66ca,
the first with every bench, pinned to two cores with an empty HOME, took 25.5 minutes: 20.5 in the spec group
and 5.0 in the rest, under the 29 projected for the schematic benches. The long noise runs (about 4 minutes
each) start among 225 short ones, so two cores stay busy to the end; the spec group is simulation bound.

Since the sizer's reach, every clean clone that `.ci/run` was run on, pinned to two cores (`taskset -c 0,1`)
with an empty HOME, took the minutes below. The spec group and the faults are signoff's own times from the
same log; the unit tests are those that passed, beside the two listed misses. The commits between these
(notes and ledger only) had no run of their own.

| commit | what it added | total (min) | spec group (s) | faults (s) | unit tests |
|---|---|---|---|---|---|
| 3009a16 | the sizer's reach | 31.0 | 1,314 | not recorded | 507 |
| c742a9d | the crossings' tables and the sizer's judgement of them | 30.4 | 1,198 | 203 | 560 |
| 0dcd824 | ledger | 29.6 | 1,130 | 202 | 560 |
| 9b8767b | crossings table | 30.3 | 1,147 | 239 | 563 |
| 9874507 | the OTA drawn, signed off with the wires' resistance | stopped at 48.3, still in the spec group | | 390 | 686 |
| c7e125f | the OTA signed off with its wiring capacitance, loop bench on its extraction | 38.0 | 1,304 | 267 | 689 |
| 3b4f285 | notes of the drawn OTA | 31.3 | 1,181 | 273 | 689 |
| 0796f37 | second read of the drawn OTA | 32.8 | 1,211 | 293 | 691 |
| 174da5e | the repeatable noise bench and the refusals' tests | 40.3 | 1,476 | 378 | 737 |
| 04895b2 | the Cf array, the switches and the SC-CMFB drawn, the loop bench on their extraction | 38.3 | 1,449 | 302 | 871 |
| 87508ce | notes of the drawn cells (the other six cores busy with other runs) | 55.3 | 2,122 | 439 | 871 |
| fa9e639 | the integrator tile, every bench but the loop bench on its extraction | 54.3 | 2,199 | 396 | 911 |

The c7e125f run took 6 to 7 minutes longer than the runs before and after it on the same work, within the
machine's spread. The 174da5e run shared the machine with `make refusals` on a third core. Its noise runs
cost about 46 s more each than before (section Shares of the fourth review), 2.3 CPU-minutes in all. That
explains about one of the 4.4 minutes that its spec group took over the 0796f37 run; the rest has no cause
that we measured, and the spec groups above spread over 1,130 to 1,314 s. The rest grew from about 9 minutes before the OTA was drawn to about 12 after it, by the
OTA's layout, its checks and their tests, and by the layout faults, each of which sizes the design again in
its copy.

## Crossings

`make crossings` runs op, openloop, loop and linearity once at each of the sixteen crossings on the
schematic, 64 runs outside CI and outside the 80 CPU-minutes of sign-off. At commit c742a9d, six at a time on
six cores with the tables and the sizing already built, the runs took 275 s and the whole target 278 s
elapsed, 11.6 CPU-minutes by `/usr/bin/time` (696 s user, 25 s system). The same target at 5e24edf took 237 s for the runs and 12.3 CPU-minutes (735 s user). The linearity and loop runs take
most of it, as in the shares above. Building the ten device tables first adds 96 s on six cores, and the
sizing 64 s on one.

## The drawn OTA

The OTA is now drawn (*Integrator OTA*, section Layout), the input pair inside it. Of the benches that
signoff runs, only the loop bench instantiates the OTA itself, with the SC-CMFB, the Cf array and the
switches wired around it; every other bench instantiates the integrator, which has no layout, and runs on its
schematic. The run folders of the CI run of 9874507 show it: the op and openloop runs held the OTA's
schematic, the loop runs its extraction.

With the wires' resistance, the OTA's extraction holds 428 devices, 2,660 resistors and 388 capacitors.
`make time-benches` ran each bench once at tt on one core with that extraction in place of the OTA's
schematic, on the sizing and layout of commit 9874507 (timed just before the commit; the commit's own
extraction holds the same devices, resistors and capacitors of the same values). One timed set, so the 45 %
spread of the machine applies:

| bench | runs in signoff | schematic (s) | OTA extracted with R (s) | ratio |
|---|---|---|---|---|
| op | 33 | 1.79 | 2.62 | 1.47 |
| openloop | 33 | 2.59 | 7.09 | 2.74 |
| loop | 33 | 15.29 | 58.45 | 3.82 |
| linearity | 33 | 20.85 | 77.80 | 3.73 |
| settling, tgate 440 ns | 3 | 7.13 | 23.48 | 3.29 |
| settling, tgate 20 ns | 3 | 6.83 | 21.48 | 3.14 |
| noise | 3 | 228.15 | 730.93 | 3.20 |
| cmrr | 30 | 2.67 | 6.75 | 2.53 |
| psrr | 30 | 1.68 | 2.60 | 1.55 |
| offset | 30 | 1.63 | 3.66 | 2.24 |

The extracted OTA costs three to four times the schematic in every long bench, against 1.15 for the input
pair alone, so the linear projection by device count above was far too low: the resistor network, not the
device count, sets the cost. In CPU-minutes, with the loop's 15 samples through gmin stepping counted 6.5 s
longer times the loop's ratio:

| share | budget (CPU-min) | schematic | OTA extracted with R |
|---|---|---|---|
| op, openloop, loop | 20 | 12.4 | 43.7 |
| linearity | 25 | 11.5 | 42.8 |
| noise | 10 | 11.4 | 36.5 |
| cmrr, psrr, offset | 10 | 3.0 | 6.5 |
| settling | 5 | 0.7 | 2.2 |
| all | 70 | 39.0 | 131.7 |

In this release only the loop bench's 33 runs move to the extraction, 33 × 58.45 s against 33 × 15.29 s, 23.7
CPU-minutes more, about 12 minutes on 2 cores. The CI run of 9874507, with the OTA signed off with the wires'
resistance, was still in the loop bench's tt samples after 51 minutes and was stopped. Once every bench runs
on a drawn integrator, the 131.7 CPU-minutes would take 66 minutes on 2 cores before the serial work.

The OTA is therefore signed off with its wiring capacitance only (`parasitics = "c"`, 98 capacitors, no
resistor). Each bench ran once at tt with that extraction, one bench a core side by side, on the
configuration of commit fce1258:

| bench | schematic (s) | OTA extracted, C only (s) | ratio |
|---|---|---|---|
| op | 1.91 | 1.77 | 0.93 |
| openloop | 2.79 | 2.80 | 1.00 |
| loop | 14.65 | 15.92 | 1.09 |
| linearity | 20.60 | 22.45 | 1.09 |
| settling, tgate 440 ns | 7.48 | 7.86 | 1.05 |
| noise | 220.72 | 225.91 | 1.02 |
| cmrr | 5.45 | 5.74 | 1.05 |
| psrr | 3.48 | 1.82 | 0.52 |
| offset | 3.41 | 3.49 | 1.02 |

Ratios under 1 are the machine's spread, which these single runs show as well (psrr took 3.48 s on the
schematic here against 1.68 s above). The loop bench's share grows by about 10 %, within the 45 % spread,
so the shares stay as in the table of the schematic. The extraction shift with and without the resistance
is in *Integrator OTA*, section Sign-off and extraction. Finding T1 of the third review stays open as
`unbuilt:review3:T1`, because the wires' resistance is left out of sign-off.

Two levers were tried outside CI. ngspice's KLU solver (`.options klu`) made the extracted loop run slower,
251 s against 58 s with the resistance (the loop deck of the timed set above, one core, 9874507). Fingers 4 µm
wide halve the devices of the OTA; an experimental copy of commit 9874507 and its sizing with every count halved (the pair rounded up to 28 fingers a side), drawn and extracted with
the resistance by the same generator, held 236 devices, 1,437 resistors and 378 capacitors. Timed the same
way (one core, `make time-benches` of that copy for op, openloop, loop and linearity), the extracted runs
took 1.80, 3.48, 24.77 and 38.53 s, about half of the 2 µm figures above, which would bring the four benches
from 80.3 to 37.7 CPU-minutes at 33 runs each (the gmin extra left out). The copy's figures don't count as a
design: its tables are the 2 µm ones, which a 4 µm finger doesn't match (*Integrator OTA*, section Finger
width), so the sizer can take 4 µm fingers only once tables are swept at that width.

## The cells around the OTA drawn

The Cf array, the switches and the SC-CMFB are drawn and signed off with the wires' resistance (`parasitics =
"rc"`; 514 resistors and 860 capacitors in their extractions and the OTA's together). The loop bench wires
these cells and the OTA itself, so its 33 runs now hold all four extractions; every other bench still
instantiates the integrator, which has no layout, and runs on the schematic.

`tclsh benches/checks/time.tcl` timed each bench once at tt on one core (`taskset -c 3`), with other runs on
other cores, on the tree of commit 04895b2: first on the schematic netlists, then with the extracted OTA
(capacitance only), cf_array, int_switches and sc_cmfb in place of their schematics. One timed set, so the
machine's spread of up to 45 % applies:

| bench | runs in signoff | schematic (s) | four cells extracted (s) | ratio |
|---|---|---|---|---|
| op | 33 | 2.77 | 1.93 | 0.70 |
| openloop | 33 | 4.84 | 5.86 | 1.21 |
| loop | 33 | 23.10 | 24.68 | 1.07 |
| linearity | 33 | 28.14 | 37.81 | 1.34 |
| settling, tgate 440 ns | 3 | 7.95 | 12.50 | 1.57 |
| settling, tgate 20 ns | 3 | 8.07 | 11.50 | 1.43 |
| noise | 3 | 250.91 | 352.34 | 1.40 |
| cmrr | 30 | 3.18 | 4.41 | 1.39 |
| psrr | 30 | 1.87 | 1.48 | 0.79 |
| offset | 30 | 1.96 | 2.33 | 1.19 |

In CPU-minutes, with the loop's 15 samples through gmin stepping counted 6.5 s longer as before:

| share | budget (CPU-min) | schematic | four cells extracted |
|---|---|---|---|
| op, openloop, loop | 24 | 18.6 | 19.6 |
| linearity | 26 | 15.5 | 20.8 |
| noise | 16 | 12.5 | 17.6 |
| cmrr, psrr, offset | 6 | 3.5 | 4.1 |
| settling | 2 | 0.8 | 1.2 |
| all | 74 | 50.9 | 63.3 |

This release runs the loop bench on the extraction and the rest on the schematic, about 51.8 CPU-minutes. With
every bench on these extractions the total stays under its 74, but the noise bench reads 17.6 against its 16,
as the fifth review (V3) expected; the tile's shield and wiring and the W/2 fault's three openloop runs come on
top. The serial line of this release grows by the three cells' layouts (under 2 s of Magic each), their DRC,
LVS and extraction (about 10 s in all in signoff's log), the 94 new unit tests of the plans and the Cf measurement, the 36 of the
layout rule check (about 35 s, most of it the Magic run of one kit capacitor), and the fault
`cf_array_no_dummy_strips`, which rebuilds the views of its copy. `signoff run signoff/integrator.toml` on the
same tree took 12.7 minutes on eight cores, 58.7 CPU-minutes of user time by `time`, the spec group 554 s and
the faults 208 s.

`.ci/run` on a clean clone of 04895b2, pinned to two cores with an empty HOME, took 38.3 minutes: 24.2 in the
spec group, 5.0 in the faults and 9.1 in the serial rest. Projected the same way as before, the serial 9.1
minutes and half of the 63.3 CPU-minutes with every bench on these extractions give 40.8 minutes on 2 cores,
before the tile's shield and wiring, its DRC, LVS and extraction and the W/2 fault; the longest single run is
a noise run, 352 s at tt.

## The tile

The integrator tile is drawn (*Integrator*, section Tile), so every bench that instantiates the integrator
runs on the tile's extraction, and the noise bench's deck is written from it. The tile is signed off with its
wiring capacitance only (`parasitics = "c"`). `signoff sim signoff/integrator.toml BENCH --corner tt
--samples 0` ran one run of each bench at tt, one bench a core side by side, on the tree committed as 098ab00;
each time holds the tile's extraction of about 3.5 s (`benches/checks/time.tcl` cannot time the tile, since
its decks probe the schematic's inner nets by their hierarchical names, which signoff maps and ngspice alone
does not). The wires' resistance was timed the same way on the tile of the sizing before (two-finger input
switches):

| bench | runs in signoff | four cells extracted, 04895b2 (s) | tile, C only (s) | tile with R (s) |
|---|---|---|---|---|
| op | 33 | 1.93 | 5.35 | |
| openloop | 33 | 5.86 | 8.64 | 26.1 |
| loop | 33 | 24.68 | 53.12 | |
| linearity | 33 | 37.81 | 40.93 | 158.5 |
| settling, both gates | 6 | 12.00 | 13.06 | |
| noise | 3 | 352.34 | 341.01 | |
| cmrr | 30 | 4.41 | 6.29 | |
| psrr | 30 | 1.48 | 6.60 | |
| offset | 30 | 2.33 | 6.00 | |

With the wires' resistance a linearity run takes four times the one with capacitance only, 87 CPU-minutes
for its 33 runs alone, so the resistance waits (`unbuilt:review3:T1`). The loop bench still wires the four
cells itself and does not see the tile, yet it takes twice as long as at 04895b2. In the signoff run every
one of its 33 runs went through gmin stepping on the cells' extractions (9 of 33 at 87508ce), and a direct
ngspice run of its tt deck without any gmin stepping still took 50 to 57 s, its 29 operating points, not its
AC sweeps, taking the time (58 s with every AC sweep replaced by an operating point). The first operating
point at tt took 67 Newton iterations with every cell's schematic, 65 and 66 with the extracted OTA or
SC-CMFB alone in place of its schematic, 415 with the extracted switches alone and 1,606, through true gmin
stepping, with the extracted Cf array alone; all four extracted, 349. The Cf array's extraction holds a node,
`untied_substrate`, that reaches nothing but capacitors (the array has no tap), so it floats at DC; with that
node put on ground in a copy of the deck, the same operating point took 64 iterations. Why the extracted
switches take 415 is not known yet, nor why the loop ran at twice the speed at 04895b2 with the same Cf array;
the one-finger input and feedback switches of this sizing are the change between. The short benches take 3 to 4 s more than the
figures of 04895b2, about the extraction that each `signoff sim` makes.

The full `signoff run` on the same tree took 18.7 minutes on six cores, the spec group 857 s and the faults
266 s. Its run folders give each bench's CPU time as the time from a run's deck to the end of its log:

| share | budget (CPU-min) | four cells extracted, 04895b2 | the tile's signoff run |
|---|---|---|---|
| op, openloop, loop | 24 | 19.6 | 33.4 |
| linearity | 26 | 20.8 | 19.8 |
| noise | 16 | 17.6 | 17.9 |
| cmrr, psrr, offset | 6 | 4.1 | 4.7 |
| settling | 2 | 1.2 | 1.4 |
| all | 74 | 63.3 | 77.2 |

The loop bench puts op, openloop and loop 9.4 CPU-minutes over their share and everything over the 74; the
noise bench sits 1.9 over its 16. The serial line grows by the tile's layout (1.6 s of Magic), its DRC, LVS
and extraction (11, 3 and 3 s for all six cells in signoff's log, the tile's share of each a few seconds),
the tile's extraction and the noise deck in `make views` (about 5 s), and the 39 new unit tests of the tile's
plan, the shield check, the shield's capacitance and load, and the tile's outline. Projected as before, the serial
9.1 minutes of 04895b2 and half of the 77.2 CPU-minutes give 47.7 minutes on 2 cores, before the W/2 fault.
`.ci/run` on a clean clone of fa9e639, pinned to two cores with an empty HOME, took 54.3 minutes: 36.7 in the
spec group, 6.6 in the faults and 11.0 in the serial rest, 6.6 minutes over the projection and 5.7 under the
60. The spec group took 1.5 times its 1,449 s at 04895b2, so the loop bench's slow operating points are the
first place to save time before the W/2 fault's rebuild and second extraction are added.

## The tile's wiring in the loop bench

`.ci/run` on a clean clone of 74e9429, pinned to two cores with an empty HOME on a quiet machine, took about 37
minutes: the spec group 1,519 s and the faults 326 s, against 2,199 s and 396 s for fa9e639 on a machine that
ran other work beside it. The loop bench ran faster there too. A plain `signoff sim` of it at tt took 29 s
alone, against 50 to 57 s in the ledger above, and its cells now reach the Cf array's `untied_substrate` node
only through the 1 mΩ resistor to ground that the extraction writes (`Rsubstrate`, beside a 1e15 Ω
`Rfloat0`), so it no longer floats. Why the same deck took twice as long before was not traced further.

With the tile's wiring in the loop bench (196 capacitors, section *Integrator*, Tile wiring), the signoff run
of 19ae02c on six cores took 14.3 minutes, the spec group 676 s and the faults 169 s. Its run folders give each
bench's CPU time as the time from a run's deck to the end of its post script:

| bench | runs | CPU-min | mean run (s) |
|---|---|---|---|
| op | 33 | 1.25 | 2.3 |
| openloop | 33 | 1.55 | 2.8 |
| loop | 33 | 24.05 | 43.7 |
| linearity | 33 | 15.88 | 28.9 |
| noise | 3 | 14.76 | 295.1 |
| settling, both gates | 6 | 0.92 | 9.2 |
| cmrr | 30 | 1.48 | 3.0 |
| psrr | 30 | 0.86 | 1.7 |
| offset | 30 | 0.85 | 1.7 |
| all | | 61.6 | |

| share | budget (CPU-min) | this run |
|---|---|---|
| op, openloop, loop | 24 | 26.9 |
| linearity | 26 | 15.9 |
| noise | 16 | 14.8 |
| cmrr, psrr, offset | 6 | 3.2 |
| settling | 2 | 0.9 |
| all | 74 | 61.6 |

Six runs side by side on six cores slow each run, so these are upper figures for two cores. The loop bench
puts op, openloop and loop 2.9 CPU-minutes over their share, and every other share holds. The serial line gains
the cells' extraction and the tile wiring in `make views` (about 3 s) and the new unit tests.

The W/2 fault's three openloop runs took 7.0 s, inside its share of 1 CPU-minute. Its build is serial: the
patch and `make views` in the fault's copy took 63.3 s, 57.9 s of them the sizer's search, and a second
`signoff extract` of the cut tile 2.0 s (faults run of the fault's own commit before it was taken into main, on
two cores). In the whole signoff run of b4af342 on six cores its build took 81 s and its three runs 14 s, beside
the other six faults. That run gave SIGNOFF OPEN, its one open item the escape of this fault, with every other
check passed (spec group 666 s, faults 216 s).

`.ci/run` on a clean clone of 0576bbc, pinned to two cores with an empty HOME, was green in 41.2 minutes
(2,470 s), its signoff run ending SIGNOFF OPEN with the W/2 fault's escape as the one open item. The spec group
took 1,656 s and the faults 292 s, the W/2 fault's build 73 s and its three runs 10 s of them. Its run folders
give the benches' CPU time on two cores:

| share | budget (CPU-min) | CI of 0576bbc |
|---|---|---|
| op, openloop, loop | 24 | 23.4 |
| linearity | 26 | 13.8 |
| noise | 16 | 12.9 |
| cmrr, psrr, offset | 6 | 3.4 |
| settling | 2 | 1.0 |
| W/2 fault, three runs | 1 | 0.2 |
| all | 75 | 54.7 |

Every bench stays inside its share on two cores, the loop bench with the tile's wiring included, and CI ends
18.8 minutes inside its 60, with the W/2 fault's serial build and second extraction in it.

## Shares of the fourth review

*Design review of the integrator plan*, section Fourth review, U4, sets the shares again from the projection of
the linearity and noise benches: op, openloop and loop 24, linearity 26, noise 16, cmrr, psrr and offset 6,
settling 2, the W/2 fault 1 (three runs of the gain row's corner copy) and 5 held back, 80 CPU-minutes in
all.

The noise bench now runs two static windows with trnoise and its cycles with trrandom (*Noise, CMRR, PSRR and
offset*). `tclsh benches/checks/time.tcl noise` timed it on the deck of commit 59d4a7c (before the commit, on the same
files), one core, with other runs on other cores: 271.1 s on the schematic and 278.3 s with the OTA extracted with its wiring
capacitance (`signoff extract` of the same layout), a ratio of 1.03. The bench before, timed the same way at
fce1258, took 220.7 and 225.9 s. The new bench has 3.4 µs of static windows at 1 ns against 3 µs, 4,185
trrandom values in its cycles against 5,580 trnoise points, and two more operating points and `.noise` runs
for the `.noise` of its own sources.

The other benches are those of the timed set in section The drawn OTA (OTA extracted with its capacitance,
fce1258), with the loop's 15 samples through gmin stepping counted 6.5 s longer:

| share | budget (CPU-min) | OTA extracted, C only |
|---|---|---|
| op, openloop, loop | 24 | 13.0 |
| linearity | 26 | 12.3 |
| noise | 16 | 13.9 |
| cmrr, psrr, offset | 6 | 5.5 |
| settling | 2 | 0.8 |
| W/2 fault | 1 | not built |
| held back | 5 | |
| all | 80 | 45.5 |

Every built bench stays inside its share. The plan's projection of 21.5 CPU-minutes for noise with every cell
drawn assumed the wires' resistance, which sign-off leaves out under `unbuilt:review3:T1`. With the
capacitance only, the OTA, which holds 428 of the integrator's 469 MOS devices, costs the noise bench 1.03
times, so every cell drawn is projected near 14 CPU-minutes. The tile's serial work and the W/2 fault are
counted in section The tile's wiring in the loop bench.

## What shortened the benches

- Linearity runs five charges and the zero-charge frame after qfs in CI, from the DC-aided point in reset
  with one warm frame (T1 in *Design review of the integrator plan*, section Third review), and nine charges
  in `make check-integrator`. From uncharged capacitors the common mode needs four frames to come within 1 mV
  (*Integrator*, section Linearity bench), so the DC-aided start saves three frames a run.
- Larger largest steps do not shorten the linearity run: at 20 ns and 40 ns it took the same time as at
  10 ns, because the step control, not the largest step, sets its 420 points a frame (212 in reset, where the
  refresh edges fall, 95 in the gate and 113 in the hold).
- The loop bench starts every operating point from the reset state at tt. On the schematic at tt its 29
  operating points took about 1500 Newton iterations against 5280 before, none by gmin stepping (12 before),
  and at ss_hot none (12 before); at ff_cold 12 of 29 still go through gmin stepping, and in the spec group
  of `signoff run` 15 of the 30 tt samples take it in four operating points. With the input pair extracted,
  none at tt and ss_hot (29 before) and 12 at ff_cold.
- The aids that hold the floating refresh plates in reset with cm1 and cm2 both low close through 1 kΩ
  instead of 1 mΩ. No DC current flows there, and the first operating point of that state on the netlist
  with the input pair extracted fell from about 2,900 Newton iterations to 10, with the same margins.
- The loop sweeps start at 100 Hz instead of 10 Hz, a ninth fewer points, with the same margins; the saving,
  about a tenth of the AC part of a run, is smaller than the spread of the timings.
