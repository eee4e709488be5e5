# Integrator

The integrator is the OTA of *Integrator OTA* in its switched loop: both feedback capacitors Cf in the
`cf_array` cell, a switched-capacitor common-mode feedback in `sc_cmfb`, and the track, dump, input, feedback
and pre-charge switches with their phase logic in `int_switches`. `ortho-sizer size integrator` sizes these
parts around the sized OTA, and `ortho-sizer schematic integrator` draws every cell as an xschem schematic and
symbol and wires them in the top cell `integrator`.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.3 V and ground |
| in_p, in_n | input | conveyor current, to the virtual grounds in integrate and to vocm otherwise |
| out_p, out_n | output | differential output, Vd = v(out_p) − v(out_n) |
| vocm | input | output common-mode reference, vdd/2, and the dump node |
| ibias | input | 10 µA reference current; its diode gate is also the SC-CMFB's gate reference |
| vrst_p, vrst_n | input | reset references, vocm − 0.5 V and vocm + 0.5 V |
| rst, trk | input | phases, 3.3 V logic |
| cm1, cm2 | input | non-overlapping SC-CMFB phases |

Inner nets that the benches reach: `vg_p`, `vg_n` (virtual grounds, Cf top plates), `amp_p`, `amp_n` (OTA
inputs) and `vcmfb` (CMFB gates).

## Circuit

Cf of out_p sits between out_p and vg_n, and Cf of out_n between out_n and vg_p, top plates on the virtual
grounds. Each virtual ground reaches its OTA input through an input switch. In integrate the track switch
passes the conveyor current from in_p to vg_p (and from in_n to vg_n), so a charge Q moves each output by
Q/Cf and Vd by 2Q/Cf. In hold the conveyor is steered to vocm through the dump switches and the virtual
grounds see only Cf, the input switches and the OTA gates.

In reset the input switches open, each OTA input is tied to the opposite output through a feedback switch,
and each virtual ground is taken to its reference through a pre-charge switch: vg_n to vrst_n (a PMOS, since
the level is 2.15 V at 3.3 V) and vg_p to vrst_p (an NMOS). The OTA then holds both outputs at the common mode
in unity feedback, so Cf of out_p is charged to vocm − vrst_n = −0.5 V and Cf of out_n to +0.5 V. When the
reset ends the charge stays, the virtual grounds return to the OTA's balance near vocm, and the outputs start
at vocm − 0.5 V and vocm + 0.5 V: Vd = −1 V at zero charge. The OTA itself slews Cf back by the last event's
charge, at its output current of 60 µA, which takes 129 ns for qfs.

The phase logic makes two signals from rst. `ron` drives the feedback and pre-charge switches and `run` the
input switches. `ron` is rst and a copy of rst delayed by two slow inverters (L = 2 µm); `run` is the NOR of
the two. So the pre-charge and feedback switches open as soon as rst falls and the input switches close only
after the delayed copy has fallen, and the other way round when rst rises. The virtual grounds therefore float
with their charge before they meet the OTA inputs, and the reset never ties an OTA input to a reference. The
dump switches take the inverse of trk.

The SC-CMFB senses the output common mode with a capacitor from each output to `vcmfb`. A refresh capacitor on
each side takes vocm and the ibias level in cm1 and sits across the sensing capacitor in cm2, so after a few
cycles each sensing capacitor holds vocm − v(ibias) and the output common mode settles where the CMFB gates
need to be. Every SC-CMFB switch is a single NMOS finger.

The divider of the sensing capacitor against the CMFB gates sets how far the output common mode moves for a
disturbance at `vcmfb`. With the node isolated, the loop returns `vcmfb` to the level the CMFB devices need,
and the output common mode moves by the disturbance over the divider. Switch charge at the end of each cm2
pulse and the 5.7 mV by which the needed level differs between reset (Vd = 0) and hold (Vd = −1 V) are such
disturbances. At a divider of 0.15, in a clocked run of an uncommitted draft before e8e5fd0, the output common mode sat 87 mV above
the DC-aided point; the divider is therefore held at 0.5 or more, which costs four capacitors of 387 fF.

## Phase table

| phase | length | rst | trk | cm1 | cm2 | what happens |
|---|---|---|---|---|---|---|
| reset | treset = 500 ns | 1 | 0 | clocked | clocked | OTA in unity feedback, Cf pre-charged from vrst_p and vrst_n, SC-CMFB refreshed |
| integrate | tgate = 440 ns | 0 | 1 | 1 | 0 | conveyor current into the virtual grounds |
| hold | thold = 1 µs | 0 | 0 | 1 | 0 | conveyor on vocm, output held for the SAR |

In reset cm1 and cm2 run three 100 ns cycles from 100 ns to 400 ns into the reset, once the OTA has slewed
Cf. In each cycle cm1 falls at the start, cm2 is high from 10 ns to 50 ns, and cm1 rises again at
60 ns, so the two never overlap. The last cm2 pulse ends 150 ns before rst falls, so the pre-charge path has
settled the switch charge of that edge when the reset ends. With the last pulse 50 ns before the end, a clocked
run of an uncommitted draft before e8e5fd0 found the virtual grounds still 4 mV off their references as the reset ended. cm1 stays high from 360 ns
into the reset through integrate and hold. The states that occur are therefore reset with cm1 high, reset with
both low, reset with cm2 high, integrate and hold, the last two with cm1 high.

The edge order at the end of reset is: cm2 falls (150 ns before), cm1 rises (140 ns before), rst falls, which
opens the pre-charge and feedback switches at once, and the input switches close about two slow-inverter
delays later. trk rises with the start of integrate.

## Sizing of the parts

The OTA is sized first, as in *Integrator OTA*. The parts around it are then sized at every corner from the
same tables, for each of the five least-area OTAs in turn, and the first whose parts meet every row is kept.

| part | rule | result |
|---|---|---|
| Cf | the spec's count of square cap_cmim units, the side that gives Cf on the 5 nm grid, the arrangement of least area (section Layout of the parts) | 8 units a side of 25.36 µm, 7.750 pF, 4 rows of 4 |
| sensing and refresh capacitors | least square side from the spec's list whose capacitor gives a divider of at least 0.5 against one side's CMFB gates | 16 µm, 386.6 fF |
| input switches | fingers that put the pole of the switch and the OTA input capacitance 8 times above the hold crossover at every corner | 2 NMOS fingers |
| feedback switches | as the input switches | 2 NMOS fingers |
| pre-charge switches | least NMOS fingers, with the PMOS fingers of equal resistance at tt, whose full-scale residue after treset stays under 1 % of the nonlinearity limit (50 µV differential) and whose resistances differ by at most 15 % at every corner | 1 NMOS finger to vrst_p, 4 PMOS fingers to vrst_n |
| track, dump, refresh | one finger | 1 NMOS finger each |

Every switch finger is 2 µm at the shortest L (0.45 µm NMOS, 0.4 µm PMOS). Its on-resistance comes from the
tables at VDS = 10 mV with the gate at the rail and the source at the level it passes: 887 Ω for two input
fingers at tt, 1119 Ω and 1093 Ω for the two pre-charge switches. `ron-simulated` in `tests/integrator.test`
holds one finger's table figure within 5 % of an ngspice run.

The residue model takes the slewing time qfs over the output current, then settling from the input pair's
linear range, 2/(gm/ID), with tau = (R_pre + 1/gm1) Cf + (C_out + C_sense)/gm1, over what is left of treset
after 5 ns of edges. `residue-hand` checks it against a hand figure.

The two pre-charge paths are matched because the output common mode is still moving when they open. Its current
through each Cf leaves each virtual ground off its reference by that current times the switch's resistance, and
unequal switches turn this into a differential error that depends on the previous frame. With three fingers a
side (373 Ω against 1458 Ω) and the refresh running to 50 ns before the end of reset, a clocked run of the
design review left 0.6 to 1.3 mV of a full-scale frame in the next zero-charge frame at the corners, against a
predicted residue of microvolts (*Design review findings*, section Review of the integrator plan). The residue
model does not carry this term, so the clocked check below measures it. The sizing of this release (`make`, the
project's specification and limits) gives:

| corner | residue (µV, differential) | divider, refresh apart and on |
|---|---|---|
| tt | 0.057 | 0.523, 0.687 |
| ss_hot | 4.1 | 0.533, 0.696 |
| ff_cold | 0.00014 | 0.510, 0.675 |

A single NMOS finger meets the residue, and four PMOS fingers match it within 8 % at every corner.

## Loop model

The sizer predicts both margins in every state from small half circuits of the drawn loop. The DM half has the
output node (cload, wiring, cascode junctions, the sensing capacitor and in cm2 the refresh capacitor, and
the OTA's output resistance), Cf to the virtual ground, the virtual ground's own capacitance, and in
integrate csrc behind the track switch. Outside reset the virtual ground reaches the OTA input capacitance
through the input switch; in reset the feedback switch ties the output to the OTA input and the pre-charge
switch holds the virtual ground. The OTA is a transconductance gm1 with one pole at the folding node. The CM
half swaps the OTA input for the CMFB gates, reached from the output through the sensing capacitor (and the
refresh capacitor in cm2), with the CMFB fingers' gm. The return ratio of each network is solved from 10 Hz to
10 GHz and its margin taken by the same code as the bench's. The sizer keeps a design whose least DM and CM
margins clear their rows by 10°.

In the OTA search the reset state is left out and the input switch's lag, atan(1/8) = 7.1°, is taken from the
integrate and hold margins, because the switches are only drawn afterwards.

## Loop bench

`benches/loop.sp` wires `ota`, `sc_cmfb`, `cf_array` and `int_switches` as the top cell does, with a probe pair
between the OTA outputs and the output nets: a 0 V source in series and a current source into the output net
on each side. For each state the phases are set as DC levels, and four AC runs from 100 Hz to 10 GHz give
Tian's voltage and current injections, with the pair in antiphase for the DM loop and in phase for the CM
loop. The deck writes each state's data to `loop_STATE_MODE.txt`, and `benches/loop_margins.tcl` (the bench's
`post` in signoff) forms the return ratio T = (Tv Ti − 1)/(Tv + Ti + 2) with Tv = −va/vb and Ti = −ip/(ip + 1),
takes the margin at every unity crossing, and prints each state's margins and crossovers with `diff_pm_deg` and
`cm_pm_deg`, the least over the states. A state with no loop gain, no crossover inside the sweep, positive
feedback at the lowest frequency or a garbled file stops the run. `tests/margin.test` holds that code.

| state | rst | trk | cm1 | cm2 | Vd |
|---|---|---|---|---|---|
| reset_cm1 | 1 | 0 | 1 | 0 | 0 |
| reset_gap | 1 | 0 | 0 | 0 | 0 |
| reset_cm2 | 1 | 0 | 0 | 1 | 0 |
| integrate_zero | 0 | 1 | 1 | 0 | −1 V |
| integrate_full | 0 | 1 | 1 | 0 | +1.3 V |
| hold_zero | 0 | 0 | 1 | 0 | −1 V |
| hold_full | 0 | 0 | 1 | 0 | +1.3 V |

+1.3 V is the top of the range that the charge_gain row allows.

The static benches need DC paths that the clocked circuit does not have. The CMFB gates touch only capacitors
and off switches, and outside reset so do the virtual grounds. A servo holds each sensing capacitor at
vocm − v(ibias), which is what the refresh leaves, by driving `vcmfb` with (v(out_p) + v(out_n))/2 − v(vocm) +
v(ibias) through a 1 TH inductor. The virtual grounds are held at vocm, with the differential output at the
state's level, by sources behind 1 TH inductors and a resistor that the reset states open, because the
pre-charge switches hold them there. In reset_gap both refresh plates float and are held at their cm1
levels the same way. The inductors are 1 TH because 1 GH resonates with the CMFB gates near 6 Hz and turned
the CM loop gain over at 10 Hz. op and openloop carry the same aids on the integrator's inner nets.

Each AC run solves its operating point from scratch. A nodeset starts every one of them from the reset state at
tt: the outputs at vdd/2, the virtual grounds at the reset levels, the switch logic in reset and the OTA's inner
nodes and the refresh plates near their values there. In plain decks of the bench on this release's netlist
(`rusage` after each AC run), at tt the 29 operating points then take about 1500 Newton iterations instead of
5280, and none needs gmin stepping (12 did); at ss_hot none (12 did), at ff_cold 12 still do. In the spec group
of `signoff run` on this release, 15 of the 30 tt samples need none and 15 need it in four of their operating
points, since mismatch moves the plates. The refresh plates must start within a few mV: 20 mV away, reset with
cm2 high went to gmin stepping on the netlist with the input pair extracted. In reset_gap the plate aids close
through 1 kΩ rather than 1 mΩ; no DC current flows there, and with 1 mΩ the first operating point of that state
took about 2,900 iterations on that netlist, with 1 kΩ 10. The margins moved by less than 0.001° with both
changes. A start point per state would do better still, but ngspice keeps one nodeset for the run. The lowest
dominant pole, the DM loop's in reset, lies near 2 kHz (25° of phase at 1 kHz in a sweep from 1 kHz at tt with
the input pair extracted), so the sweeps start at 100 Hz; there a start at 1 kHz gave the same margins and
crossovers as one at 10 Hz to the last printed digit. `bench-paths` in `tests/linearity.test` holds every inner node that a
bench names (`xota.fold_p`, `xdut.vcmfb`) to a node of the netlist, because ngspice takes a nodeset or an
element on a missing one without an error.

The loop bench at tt on this release's netlist, from the run of `ortho-sizer compare integrator` below (about
17 s a run on one core, `doc/budgets.md`):

| state | DM margin | DM crossover | CM margin | CM crossover |
|---|---|---|---|---|
| reset_cm1 | 112.4° | 13.3 MHz | 102.2° | 5.3 MHz |
| reset_gap | 112.4° | 13.3 MHz | 102.3° | 5.3 MHz |
| reset_cm2 | 110.5° | 12.5 MHz | 105.7° | 7.1 MHz |
| integrate_zero | 84.9° | 34.8 MHz | 88.8° | 21.2 MHz |
| integrate_full | 84.9° | 34.8 MHz | 88.8° | 21.1 MHz |
| hold_zero | 70.7° | 54.0 MHz | 80.3° | 34.7 MHz |
| hold_full | 70.7° | 54.0 MHz | 80.3° | 34.7 MHz |

### Tile wiring

The tile's extraction holds what the cells' own extractions do not: the Metal4 shield under the Cf plates,
the routing between the cells and the coupling of nets that sit side by side. Because the loop bench wires the
cells itself, `make loop-bench` (run by `make views`) writes that difference into the deck's block between
`* TILE WIRING` and `* END OF TILE WIRING`. `ortho-sizer bench loop` reads the tile's extraction and the four
cells' extractions, names every net as the bench does (a tile label `xota_fold_p` is `xota.fold_p`, the OTA
side `a_p` of the probe is the tile's `out_p`, and the array's `untied_substrate` is vss), and writes one
capacitor for each pair of nets where the tile holds at least 0.01 fF more than the cells. A pair that the cells
hold more of by up to 1 fF is left out and counted; more than that stops the command, because the nets were
matched wrongly. The committed deck must equal the one just written, which signoff checks as it does the noise
bench.

On the tile of this release the block holds 196 capacitors and 1,389.5 fF. Each output gains 396 to 400 fF
to vss, mostly the shield less the array's own 59 fF to the substrate, and 28 fF between the two outputs. The
virtual grounds gain 18 and 22 fF to vss and 24 fF between them, and the OTA inputs 10 to 13 fF to vss. The
cells hold 0.76 fF more than the tile over all their pairs, the largest 0.17 fF (`ibias` to `xota.vbt`). The
runs that compare the sizer's prediction in the schematic's form with a simulation of the schematic leave the
block out (`ortho-sizer compare integrator`, the crossings), since that prediction carries no wiring either.

With the block, the least DM margin at tt rose from 64.46° (hold_zero, at 65.5 MHz before it was written)
to 68.97° at 47.9 MHz, and the CM margin from 82.07° to 83.39° (`signoff sim signoff/integrator.toml loop
--samples 0` on the tree of this change). At ss_hot and ff_cold the DM margin reads 67.48° and 70.12°,
the CM margin 83.62° and 82.88°.

Hold is the worst state for both loops: csrc is on the dump node, so the virtual grounds carry only Cf, the
switches and the OTA gates. Reset is the mildest, because Cf hangs on the outputs through the pre-charge
switches. The refresh capacitor in cm2 raises the CM loop gain but adds as much load, so the CM margin moves by
3.5° only.

## DC point and clocked steady state

`make check-integrator` runs the check decks of `benches/checks` on the built netlist. `clocked.sp` runs twelve
zero-charge frames at tt from uncharged capacitors (`uic`, every node at 0 V, the supplies on from the start,
1 ns largest step) and prints the end of each hold. `hold_point.sp` is the op of the integrator in hold with
the DC aids of the static benches. The run of the netlist before the Cf array was drawn (51 units of 10 µm a
side, 7.732 pF), not run again since:

| frame | output CM (V) | Vd (V) | vcmfb (V) | virtual-ground CM (V) |
|---|---|---|---|---|
| 1 | 1.64950 | −1.00267 | 0.839061 | 1.65002 |
| 2 | 1.68957 | −1.00267 | 0.839041 | 1.65144 |
| 3 | 1.69458 | −1.00267 | 0.839039 | 1.65163 |
| 4 | 1.69521 | −1.00267 | 0.839038 | 1.65165 |
| 6 to 12 | 1.69530 | −1.00267 | 0.839038 | 1.65165 |
| DC-aided point | 1.67126 | −0.99979 | 0.839056 | 1.65000 |
| DC point less frame 12 (mV) | −24.0 | +2.9 | +0.02 | −1.7 |

The output common mode settles within 1 mV of its last value from the third frame on (0.72 mV off there). The
transient takes about 150 s on one core.

The DC point meets the clocked one within 3 mV in Vd, `vcmfb` and the virtual grounds, but not in the output
common mode, which sits 24 mV higher in the clocked run. The aids hold each sensing capacitor at vocm −
v(ibias), while in the clocked circuit the switch charge of the refresh and the shift of the needed gate level
from reset to hold add to it, both divided by the sensing divider (see Circuit). At the first divider of 0.15
the difference was 87 mV. The common mode enters the margins and the gain only through the output stack's
operating point: the margins moved by less than 0.1° between the zero and full-scale output levels, and the
design review found them within 0.1° with the servo set to the clocked sensing voltage. The Vd difference is
the switch charge of the end of reset, which only a clocked run shows. The output common-mode difference is
over the few mV that the plan asks for, so that part of the finding stays open (`unbuilt:review:R1`).

`fullscale.sp` runs four zero-charge frames from uncharged capacitors, a frame with qfs in a 200 ns pulse in
the middle of the gate, and a zero-charge frame after it, at each corner:

| corner | Vd before (V) | Vd at qfs (V) | Vd after (V) | residue (mV) |
|---|---|---|---|---|
| tt | −1.00267 | 1.00158 | −1.00267 | 0.000 |
| ss_hot | −1.00225 | 0.82115 | −1.00225 | 0.002 |
| ff_cold | −1.00312 | 1.22171 | −1.00312 | −0.001 |

The zero-charge frame after full scale reads within 2 µV of the one before, far under the 5 mV of the
nonlinearity row. The full-scale step gives 258.6, 235.3 and 287.1 mV/pC, inside the charge_gain row; by hand, 2/Cf with the
7.732 pF of 51 units is 258.7 mV/pC at typ, 235.1 at cap wcs and 287.4 at cap bcs. These clocked checks ran on the
netlist of that earlier Cf (51 units of 10 µm), before the array was drawn with 8 units of 25.36 µm (7.750 pF), and
have not been run again.

## Second method

`benches/checks/step.sp` applies a 1 mV antiphase step between the input switches and the OTA gates in hold at
zero charge, tt, with the DC aids, and reads the overshoot of Vd. A step at the OTA outputs lands almost whole
on the high-impedance output nodes and leaves an overshoot too small to read, so the gate is used. The
second-order relations give the margin from the overshoot:

| method | hold_zero, tt |
|---|---|
| loop-gain probe, `benches/loop.sp` | 70.7° at 54.0 MHz |
| step overshoot of 0.040 %, second-order reading | 74.4° |

The two agree within 3.7°. A loop with the folding-node pole and the switch pole beside the dominant one
overshoots less than a second-order loop of the same margin, so the step reading is expected to lie a few
degrees high. A factor of two in the loop gain would move the margin by about 15°, and a loop of the wrong
sense would not settle at all. Both runs are those of this release's netlist (`make check-integrator` and the
comparison below).

The extracted tile cannot be opened, so `benches/checks/step_tile.sp` puts a charge of 3.885 fC on each virtual
ground (antiphase, a pulse of 100 ps area) in hold at zero charge, tt, with the same aids on the tile's
labelled nets. Cf takes it, and Vd steps by the charge over Cf with the closed loop's overshoot, after a kick
of the opposite sign that Cf couples onto the outputs at once. A charge into the OTA gates instead first
charges their own capacitance through the input switch and overshot by 75 % in a trial, which says nothing of
the margin. One run (`tclsh benches/checks/run.tcl step_tile`, in `make check-integrator`, on the tree of this
change) gave:

| method | hold_zero, tt |
|---|---|
| loop-gain probe, `benches/loop.sp` with the tile wiring, extracted cells | 68.97° at 47.9 MHz |
| loop-gain probe without the tile wiring | 64.46° at 65.5 MHz |
| step of the extracted tile, overshoot 2.01 %, second-order reading | 68.97° |
| Vd step against 2 × 3.885 fC / 7.77 pF = 1.000 mV by hand | 0.998 mV |

The step of the tile agrees with the probe that carries the tile's wiring to the printed digit, closer than
its second-order reading can claim, and lies 4.5° from the probe without the wiring, so the step can tell the
two apart. A pulse of 110 ps area in a first trial gave a 1.0985 mV step, the factor 1.1 of the charge, which
checks the Cf that the step sees.

## Prediction against simulation

`ortho-sizer compare integrator` runs op, openloop, loop and the swing points at every corner on this
release's netlists and holds each gain, crossover and the second pole within a factor 1.5 of the sizing and
each margin within 10°. `predicted-simulated` in `tests/ota.test` fails on any miss. The run of this release,
for the states of the sizer (the zero and full-scale states agree within 0.01°):

| corner | state | DM margin, predicted / simulated | DM crossover (MHz) | CM margin, predicted / simulated | CM crossover (MHz) |
|---|---|---|---|---|---|
| tt | reset_cm1 | 112.8 / 112.4 | 13.2 / 13.3 | 101.9 / 102.2 | 5.2 / 5.3 |
| tt | reset_cm2 | 110.8 / 110.5 | 12.4 / 12.5 | 105.4 / 105.7 | 7.0 / 7.1 |
| tt | integrate | 86.0 / 84.9 | 33.1 / 34.8 | 89.0 / 88.8 | 19.8 / 21.2 |
| tt | hold | 73.3 / 70.7 | 50.1 / 54.0 | 82.0 / 80.3 | 31.1 / 34.7 |
| ss_hot | reset_cm1 | 118.3 / 117.5 | 11.7 / 11.6 | 104.9 / 105.7 | 4.3 / 4.6 |
| ss_hot | reset_cm2 | 115.9 / 115.2 | 10.9 / 10.7 | 109.3 / 109.8 | 5.8 / 6.1 |
| ss_hot | integrate | 86.9 / 85.8 | 29.7 / 30.7 | 90.3 / 90.3 | 17.6 / 19.5 |
| ss_hot | hold | 72.6 / 70.4 | 43.8 / 46.1 | 82.0 / 80.2 | 27.6 / 31.8 |
| ff_cold | reset_cm1 | 107.5 / 107.3 | 15.8 / 16.2 | 98.9 / 98.7 | 6.3 / 6.2 |
| ff_cold | reset_cm2 | 105.8 / 105.9 | 14.9 / 15.3 | 101.5 / 101.6 | 8.4 / 8.5 |
| ff_cold | integrate | 84.7 / 83.5 | 38.0 / 40.8 | 87.7 / 87.4 | 22.4 / 23.0 |
| ff_cold | hold | 73.8 / 70.6 | 58.6 / 64.9 | 82.0 / 80.3 | 35.0 / 37.9 |

reset_gap matches reset_cm1 within 0.2°. The second pole, placed the same way from each hold margin and
crossover as crossover/tan(90° − margin), is 167 MHz predicted against 155 MHz simulated at tt (0.92), 140
against 130 MHz at ss_hot (0.93) and 201 against 185 MHz at ff_cold (0.92); it lumps the folding node with the
input switch. The supply current and gains agree as in *Integrator OTA* (supply 1.04 to 1.06, gain 1.31 to
1.38, swing gains 1.23 to 1.37).

## Linearity bench

`benches/linearity.sp` clocks the integrator through frames of reset (treset, 500 ns), integrate (tgate,
440 ns) and hold (thold, 1 µs) with the phase table above, cm1 and cm2 included. The conveyor is the bench's
current pair: current into in_p and the same out of in_n, with csrc on each input. Frame k carries charge_k
times qfs as a 200 ns rectangular pulse with 1 ns edges, 120 ns into the gate. Vd and the output common mode
are read 10 ns before the end of each hold. The run starts from the DC-aided point in reset (the servo on
`vcmfb` through 1 TH, as in the static benches) and clocks one zero-charge frame before the first measured
one. The charges are parameters (`charge_1` to `charge_12` as shares of qfs, `frames`, `warm`), so one deck
serves every form:

| form | where | charges, shares of qfs in frame order |
|---|---|---|
| CI | `signoff run`, every corner and the 30 tt samples | 0.5, 0, 0.75, 0.25, 1, 0 |
| nine charges | `make check-integrator`, `linearity9@CORNER` | 0.5, 0, 0.75, 0.25, 0.125, 0.875, 0.375, 0.625, 1, 0 |
| warm-up | `make check-integrator`, `warmup@tt`, from uncharged capacitors | 0, 0, 0, 0, 0.5, 0, 1, 0 |

Neither order rises, and each has one zero-charge frame straight after the qfs frame (case 1 of the second
review). `benches/linearity_fit.tcl` prints each frame, then the least-squares line of Vd against charge over
every frame, the zero frame after qfs included at zero charge: `gain_mv_per_pc` is its slope,
`nonlinearity_pct` the largest distance of a frame from it in % of 2 V, and `zero_vd_v` the Vd of the zero
frame after qfs. A missing, extra, garbled or non-finite frame stops the run; `tests/linearity.test` holds the
cases just inside and just past each limit in both senses.

The largest step is 10 ns. With 1 ns steps the six frames at tt moved by 11 to 14 µV and the nonlinearity fell
from 0.00077 % to 0.00015 %, so at 10 ns the step error, not the circuit, sets the nonlinearity figure, at
0.3 % of its limit (the deck at tt with `tran 1n`, 85 s on one core against 24 s).

**Warm-up.** From uncharged capacitors (`warmup@tt`, `uic`, every node at 0 V) the output common mode reads
1.8943, 1.7206, 1.6987 and 1.6960 V at the end of the first four holds and 1.6956 V in the fifth, so it comes
within 1 mV of its clocked level in the fourth frame; Vd is within 0.03 mV of −1.002654 V from the first. The
half-scale, zero, full-scale and zero frames that follow read −0.5336 mV, −1.002654, 1.001587 and −1.002654 V,
the same to 0.02 µV as frames 1, 2, 5 and 6 of the CI form at tt, which starts from the DC-aided point with one
warm frame. That start leaves the common mode 0.4 mV from the warmed-up run, which moves no frame's Vd.

**Figures.** The spec group of `signoff run signoff/integrator.toml` on the tree committed as 04895b2 (section
Sign-off), on the schematics, and 2/Cf by hand from the 8 units of 25.36 µm × 25.36 µm a side (1.5 fF/µm² times
the cap corner's factor of area and 40 aF/µm of edge: 7.750 pF at typ, 8.522 pF at wcs, 6.978 pF at bcs), which
`hand-slope` in `tests/linearity.test` checks against the committed frames of these runs within 0.2 %:

| where | gain (mV/pC) | 2/Cf by hand | nonlinearity (%) | zero_vd_v (V) |
|---|---|---|---|---|
| tt | 257.961 | 258.1 | 0.00067 | −1.003592 |
| ss_hot (cap wcs) | 234.545 | 234.7 | 0.0014 | −1.003078 |
| ff_cold (cap bcs) | 286.545 | 286.6 | 0.0040 | −1.004283 |
| 30 tt samples | 257.89 to 258.03 | | 0.00022 to 0.0022 | −1.0164 to −0.9897 |
| limit | 219 to 297 | | at most 0.25 | −1.05 to −0.95 |

The nine charges of `make check-integrator`, run on the netlist of the earlier Cf of 51 units of 10 µm
(7.732 pF, 0.24 % under today's) and not run again, give 258.615, 235.277 and 287.078 mV/pC and 0.00049 %, 0.00019 %
and 0.0040 % at tt, ss_hot and ff_cold, with the zero frame after qfs at −1.002680, −1.002251 and −1.003193 V.
The sizer predicts 0.0005, 0.0009 and 0.0004 % from the OTA's finite gain (*Integrator OTA*); the runs agree in
size, but at tt and ss_hot the 10 ns step error is of the same order, so they cannot test the prediction
more closely than that.

**What the samples vary.** signoff runs the samples on the kit's `_mismatch` sections. They draw MOS mismatch
for every device, and in `capacitors_mod_mismatch.lib` each cap_cmim instance draws its own area factor of
1 % over the square root of its area in µm² (0.04 % for a 25.36 µm unit), unless the instance sets `mm_ok` to
another value than 1. The kit's default is 1, its xschem symbol writes no `mm_ok`, and no cap_cmim line of the
integrator netlist sets it (`kit-cap-mismatch-*` and `netlist-cap-mismatch` in `tests/linearity.test`), so
every Cf unit and every SC-CMFB capacitor carries mismatch in the samples. Over the 643 µm² of each of its 8 units, Cf varies by
about 0.014 % (1 sigma) a side, as with any units of the same total area, and the differential gain by about
0.01 %; 30 samples span some four sigma, and the gain spans 0.05 % (257.89 to 258.03 mV/pC). Cf mismatch cannot
move the zero level, which holds no charge, so its spread of 26.7 mV over the samples is MOS mismatch: the input offset, which a review found to move it by
about twice its value (*Design review findings*, section Review of the integrator plan), and the switch charge
at the end of reset. These runs do not split the two.

**Residue of the reset.** The zero-charge frame after qfs against the zero-charge frame before it:

| corner | sizer's prediction (µV) | `fullscale@CORNER`, 1 ns steps (µV) | `linearity9@CORNER`, 10 ns steps (µV) |
|---|---|---|---|
| tt | 0.057 | 0 | 0 |
| ss_hot | 4.1 | +2 | +2 |
| ff_cold | 0.00014 | −1 | −6 |

`fullscale.sp` prints Vd to 1 µV; the nine-charge run compares the zero frame after qfs with the one after
half scale, within the 14 µV that its 10 ns steps allow. Every figure is under the sizer's bound of 50 µV
(1 % of the nonlinearity limit), and the predictions, which leave out the common-mode term of *Sizing of the
parts*, are not contradicted at the resolution of these runs.

## Gate settling

`benches/settling.sp` runs one zero-charge frame from the DC-aided point and then a frame with qfs in a pulse
that takes the same share of every gate: from 3/11 to 8/11 of tgate (120 ns to 320 ns of a 440 ns gate), with
edges of tgate/440. `benches/settling_error.tcl` gives the error of Vd 1 ns before the end of the gate against
Vd at the end of the hold, in % of the step from the zero frame. The stretch row gate_settling runs it at
tgate of 20 ns and 440 ns at every corner; the spec group of `signoff run` on this release's schematics gave:

| corner | 440 ns (%) | 20 ns (%) | Vd at the end of the 20 ns gate / in hold (V) |
|---|---|---|---|
| tt | 0.00085 | 258.9 | −2.529 / −0.040 |
| ss_hot | 0.00006 | 272.9 | −2.456 / −0.153 |
| ff_cold | 0.00014 | 246.6 | −2.595 / +0.082 |

At 20 ns the charge arrives in 9 ns, far faster than the OTA can follow: the virtual grounds jump, Cf carries
the jump to the outputs against the sense of integration, and the dump switch takes the charge still on csrc
when the gate ends, so the hold keeps about half of qfs. *ortho-sizer architecture*, section Budgets, expects this: a full-scale
charge in 20 ns needs about 460 µA a side against about 225 µA that 1 mA leaves. The row is printed as missed
and gates nothing; `signoff/pending` lists it as `unbuilt:spec:gate_settling`.

## Layout of the parts

`ortho-sizer layout cf_array`, `layout int_switches` and `layout sc_cmfb` draw the three cells around the OTA
from a sizing in Magic (`layout/cf_array.tcl`, `layout/int_switches.tcl`, `layout/sc_cmfb.tcl`), and `make
layout` draws them after the OTA. Their plans come from `lib/cf_layout.tcl` and `lib/switch_layout.tcl`, which
also give the schematics their dummies and the sizer its area of each cell. The pictures are made by
`doc/render_layout.py` (`make picture`). The outlines below are those of the sizing of this release, as `make
layout` printed them, and the sizer's estimate of each equals the drawn outline (`cell-areas-gds` in
`tests/cells.test` holds them within 1 %).

| cell | outline (µm) | area (µm²) | contents |
|---|---|---|---|
| cf_array | 110.32 × 113.92 | 12,567.7 | both Cf, 8 units a side of 25.36 µm, 4 rows of 4, dummy strips |
| int_switches | 32.52 × 61.63 | 2,004.2 | track, dump, input, feedback and pre-charge switches, phase logic; 29 devices and 32 dummies |
| sc_cmfb | 45.90 × 37.13 | 1,704.3 | four 7 µm cap_cmim, eight refresh switches and 16 dummies |

### Cf array

The unit count is a design choice (`cf_units` in `spec/integrator.tcl`, eight a side), fixed outside the area
search because the kit's cap_cmim mismatch depends on area alone and no bench would see a single plate. The
count must be even and at least eight; an odd count cannot give both capacitors one centroid on a grid, and
`ortho::cf_layout::choose` refuses it, as it refuses a unit over the 5,625 µm² of MIM.g. With the count
fixed, the sizer takes the square side that gives Cf on the 5 nm grid (25.36 µm, 7.7500 pF a side by the
kit's area and edge terms) and the arrangement of least outline among those it can draw: 4 rows of 4 units
(12,568 µm²), against 12,998 µm² for 8 rows of 2 and 14,268 µm² for 16 rows of 1.

![Cf array layout](cf_array_layout.png)

Each row holds units of one capacitor, and the rows run a b b a from the bottom, so the centroids of both
capacitors coincide in y. Every row spans all four columns, so they coincide in x as well; the capacitors are
interleaved in y only. Interleaving in x too would put units of both capacitors in one row, whose plates then
need a Metal5 tab and a TopMetal1 island of their own in each gap, which a 1.8 µm gap cannot hold. The layout
rule check reads both centroids at (55.160, 56.960) µm, the middle of the outline.

- Units of one row share their Metal5 bottom plate and their TopMetal1 top plate and sit 0.6 µm apart
  (SG13G2 Layout Rules, MIM.b). Every row has plates of its own, 1.8 µm from the next row (MIM.c on each side
  and the Metal5 space of wide lines), also between the two b rows. A first drawing shared one plate between
  the two b rows and left the extracted a 9.4 fF above b; with a plate a row, the difference is 7.0 fF
  (0.09 %), from the dummy strips and the rows' neighbours.
- A dummy strip of 1.14 µm of MIM (MIM.a) lies 1.8 µm outside the units along each of the four sides, over
  its own Metal5 and shorted to it through Vmim, TopMetal1 and one TopVia1. The left and bottom strips are
  on bottom_a, the right and top strips on bottom_b, so the array is point-symmetric between the two
  capacitors. LVS drops the shorted strips on both sides; the schematic holds them as shorted cap_cmim.
- Nothing of the array is drawn below Metal5, so it can sit over the circuit in the tile.

Where each net is reached:

| net | integrator net | drawn | reached |
|---|---|---|---|
| bottom_a | out_p | Metal5 of the a rows, joined to the left strip's Metal5 | along the left edge, on Metal5 |
| bottom_b | out_n | Metal5 of the b rows, joined to the right strip's Metal5 | along the right edge, on Metal5 |
| top_a | vg_n | TopMetal1 of the a rows, TopVia2 to a 2 µm TopMetal2 strap 2.5 µm left of the middle | the strap's ends, top and bottom |
| top_b | vg_p | the same for the b rows, on the strap 2.5 µm right of the middle | the strap's ends, top and bottom |

The two straps run the full height, each over every row, so each capacitor's top plate wiring crosses the
other's rows as much as its own rows are crossed.

### Switches

![int_switches layout](int_switches_layout.png)

Each switch role is one row of shared-diffusion fingers: the P side's segment and, beside it, the N side's
segment drawn as its mirror image, the row centred on the cell's axis, with a dummy at both ends of each
segment (shorted on its end strip, gate on the ring's net). The NMOS rows stand in one substrate ring on vss,
the PMOS rows above in one NWell ring on vdd. The two pre-charge switches are different devices (one NMOS
finger to vrst_p, four PMOS fingers to vrst_n), so each takes a row of its own in the ring of its kind. The
phase logic follows in rows of its kind, its devices joined into runs that share diffusion. Each strip and
gate reaches a Metal2 track, and every track runs left to a spine of Metal3 lines, one a net, so every net
of the cell is reached on its labelled line at the left, and nothing is drawn above Metal3.

### SC-CMFB

![sc_cmfb layout](sc_cmfb_layout.png)

The eight refresh switches are rows in one substrate ring, drawn as in int_switches. The four capacitors come
from the kit's cap_cmim generator and stand in one row along the top edge, in the order CSP CRP | CRN CSN,
mirrored about the cell's axis. MIM is one layer, so in the tile this row sits beside the Cf array, not under
it. Each plate drops outside its MIM to a Metal2 track (the top plate through TopVia1 onto a Metal5 island,
both through Via4, a Metal4 pad and Via3), the N side's drops mirror the P side's, and every capacitor track
runs the same length. Metal4 holds only the eight pads of 0.5 × 1.3 µm, none under the MIM. Every net is
reached on its Metal3 line at the left.

## Tile

`ortho-sizer layout integrator` places the four drawn cells into the `integrator` tile
(`layout/integrator.tcl`), and `make layout` draws it last. Its floorplan comes from `lib/tile_layout.tcl`,
which also gives the sizer its block area: the tile of this sizing is 119.10 × 131.30 µm (15,638 µm²), and
the drawn outline equals the plan's (`tile-outline` in `tests/tile_layout.test`, `tile-area-gds` in
`tests/cells.test`). The generator reads the drawn cells from `build/layout`, where the last tile also lies,
so `ortho-sizer layout integrator` deletes that tile first. Magic would otherwise load it and draw the new tile
over it, which kept the old tile's shapes, bridged the shield's stripes and shorted the ports together
once the OTA changed size (`cli-tile-over-stale` in `tests/cli.test`).

![integrator tile](integrator_layout.png)

We place the OTA at the left and the SC-CMFB over the switches at the right, all three on a channel of
Metal2 tracks along the bottom, and the Cf array in MIM over the lot with its lower left corner at the
channel's. The array's 110.32 × 113.92 µm cover every device of the OTA but the input pair's top 9.3 µm, every
device of the switches, and the SC-CMFB's switches. The SC-CMFB is placed so that its capacitor row clears the
array's top edge by 1.8 µm of Metal5, since MIM is one layer; that row, the pair's top and the top plates'
stacks set the tile's height, and the array with its two side stacks sets the width. One substrate ring on vss
closes the tile.

| where (µm from the tile's lower left) | what |
|---|---|
| x 4.89 to 63.00, y 15.69 to 125.54 | OTA, its spine of Metal3 lines at its left edge |
| x 63.40 to 64.40 | gutter with the vg_p and vg_n lines from the top-plate stacks down to the channel |
| x 71.30 to 103.82, y 15.69 to 77.32 | int_switches |
| x 64.80 to 110.70, y 91.88 to 129.01 | sc_cmfb, its capacitors above y 117.46 |
| x 4.39 to 114.71, y 2.29 to 116.21 | cf_array, over the shield |
| y 2.29 to 14.69 | channel: vss and vdd on 2 µm tracks, then one 0.3 µm track for each other net |

Every spine line of a cell that leaves it drops in Metal3 to its track in the channel. The sc_cmfb's lines
drop past the switches' left edge, the gutter's lines come down between the OTA and the sc_cmfb, and the
bottom plates leave through a Metal5 tab from each side strip to a stack (Via4, a Metal4 pad, Via3, Via2)
onto the out_p track at the left and the out_n track at the right. The top plates leave up their TopMetal2
straps past the array's top edge, each turning in TopMetal2 to its gutter line and dropping there through
TopVia2, TopMetal1, TopVia1, Metal5, Via4, Metal4 and Via3 onto the line's top. The strap that turns lower,
5.3 µm above the array, is the one whose turn keeps 2 µm of TopMetal2 from the other strap's column; the other
turns 6 µm higher, over the first one's end. With this OTA the gutter lies right of both straps and b turns
first; a narrower OTA puts the gutter over strap a, and a turns first, and a gutter between the two straps is
refused (`tile-turns-*` in `tests/tile_layout.test`). A first drawing ran Metal3 jogs from the straps to the
gutter, which crossed the SC-CMFB's spine and the other top plate once the OTA was narrower, as a trial with
the input pair at half its fingers showed.

The shield is six Metal4 stripes on vss under the array, with 0.6 µm gaps. Two stripes of 29.6 µm stand
over the OTA and the gutter for the array's full height, since the OTA carries no clock. Right of them, three
stripes stand over the channel and the switches up to y 89.58: the first cut lies over the switches' vrst_p
and vrst_n lines, left of their first clock line (rst), and the second just past the switches' right edge, so
the switches' clock tracks and gates sit under one 25.5 µm stripe. A horizontal cut at y 89.58 to 90.18 lies
in the free space between the switches and the SC-CMFB, and the sixth stripe covers the SC-CMFB's switches up
to the array's top edge (26.0 µm high). The clock inputs never enter the channel: rst and trk drop from the
switches straight to the tile's bottom edge, cm1 and cm2 rise from the SC-CMFB's spine to its top edge. Each
lower stripe is tied to the vss track by a stack of Via2 and Via3 away from every drop, the upper one by a
Via3 onto the SC-CMFB's vss drop. `ortho::tile_layout::check_shield` refuses a plan with a stripe over
30 µm wide both ways, a gap under 0.6 µm, or a clock route under a gap (the routes are the switches' cell
right of its port lines, the SC-CMFB's switches and the four clock lines to the edges), and the layout rule
check reads the same from the drawn tile (every stripe at most 30 µm wide, tied by Via3 and on vss, gaps of
0.6 µm, at least 97 % of the array covered, and no gate or wire of the twelve clock nets under a gap).

Ports and probed nets:

| net | reached at |
|---|---|
| vss, vdd, out_p, out_n, ibias, vocm, in_p, in_n, vrst_p, vrst_n | their tracks at the tile's left edge, Metal2 |
| rst, trk | their Metal3 lines at the bottom edge, x 79.15 and 79.85 |
| cm1, cm2 | their Metal3 lines at the top edge, x 68.45 and 69.15 |
| vg_p, vg_n, amp_p, amp_n, vcmfb | labelled on their tracks, 2 µm in from the left edge |
| the OTA's fold_n, fold_p, tail, drop_p, drop_n, vbt, vbp, vcn, vcp | labelled xota_NET in the top cell at their lines' tops |
| the switches' trk_b, run, ron, nand_mid, ron_b, rst_d, rst_b, nor_mid | labelled xsw_NET likewise |
| the SC-CMFB's top_p, top_n, gate_p, gate_n | labelled xcmfb_NET likewise |

The shield adds about 0.41 pF to each output by the plates' Metal5 area at 68 aF/µm² (SG13G2 Process
Specification, section 2.17, typical), and the sizer counts it in the output load with the wiring
allowance. That moved the hold crossover down and let the input and feedback switches drop from two fingers
to one. `make extraction-tile` compares the capacitance from each output to vss in the extracted tile with
the hand figure of the plates over the stripes (`doc/tile_extraction.md`).

## Sign-off

The integrator tile is drawn, so every bench that instantiates the integrator runs on its extraction: the
whole tile with its wiring capacitance, the shield and the Cf plates included (`parasitics = "c"`; with the
wires' resistance one linearity run took three times as long, *Budgets*, section The tile). The loop bench
wires the OTA, the SC-CMFB, the Cf array and the switches itself on their own extractions (the OTA with its
wiring capacitance, the other three with the wires' resistance) and adds the tile's wiring between them
(section Tile wiring), so the four margin rows see the tile's load too. The noise bench is written from the
tile's extraction (`make views` runs `signoff extract` and then `ortho-sizer bench noise` on it), since it
names the devices that it simulates. `signoff run signoff/integrator.toml` on 19ae02c with the margins of the
commit after it, which leave the sizing as it was (14.3 minutes on six cores), gave:

| row | where | netlist | worst | limit |
|---|---|---|---|---|
| supply_current | 30 tt samples | tile | 0.363 mA (0.311 to 0.363) | at most 1.0 mA |
| dc_gain | 30 tt samples | tile | 68.94 dB (68.94 to 69.79) | at least 66 dB |
| diff_phase_margin | 30 tt samples | cells and tile wiring | 68.08° (68.08 to 70.40) | at least 55° |
| cm_phase_margin | 30 tt samples | cells and tile wiring | 83.27° (83.27 to 83.60) | at least 50° |
| nonlinearity | 30 tt samples | tile | 0.0031 % (0.00056 to 0.0031) | at most 0.25 % |
| charge_gain | 30 tt samples | tile | 256.97 to 257.06 mV/pC | 219 to 297 mV/pC |
| zero_level | 30 tt samples | tile | −1.0325 V (−1.0325 to −1.0111) | −1.05 to −0.95 V |
| supply_current_corners | tt, ss_hot, ff_cold | tile | 0.356 mA (ff_cold) | at most 1.0 mA |
| dc_gain_corners | tt, ss_hot, ff_cold | tile | 69.29 dB (ss_hot) | at least 66 dB |
| diff_phase_margin_corners | tt, ss_hot, ff_cold | cells and tile wiring | 67.48° (ss_hot) | at least 55° |
| cm_phase_margin_corners | tt, ss_hot, ff_cold | cells and tile wiring | 82.88° (ff_cold) | at least 50° |
| nonlinearity_corners | tt, ss_hot, ff_cold | tile | 0.0032 % (ff_cold) | at most 0.25 % |
| charge_gain_corners | tt, ss_hot, ff_cold | tile | 233.76 to 285.37 mV/pC | 219 to 297 mV/pC |
| zero_level_corners | tt, ss_hot, ff_cold | tile | −1.0282 V (ff_cold) | −1.05 to −0.95 V |
| hold_noise | tt, ss_hot, ff_cold | tile | 0.187 mV (ss_hot; 0.131 to 0.187) | at most 2.0 mV |
| noise_method | tt, ss_hot, ff_cold | tile | 0.915 (tt; 0.915 to 0.968) | 0.85 to 1.15 |
| area | the tile's outline | tile | 15,638 µm² | at most 40,000 µm² |
| gate_settling (stretch) | tt, ss_hot, ff_cold at 20 ns and 440 ns | tile | 263.8 % (ss_hot, 20 ns) | at most 0.2 % |
| cmrr (stretch) | 30 tt samples | tile | 49.07 dB (49.07 to 50.62) | at least 80 dB |
| psrr (stretch) | 30 tt samples | tile | 62.74 dB (62.74 to 69.06) | at least 60 dB |
| offset_spread (stretch) | 30 tt samples | tile | 7.05 mV, mean + 3 sigma | at most 5 mV |

Every binding row is met. DRC, LVS and pex passed for all six drawn cells, the tile among them, and the six
faults of that tree were caught. The tile is not marked finished in the configuration (no `density = true`), so
the kit's density rules, Metal4's among them, did not run on it. The zero level sits 17.5 mV inside its lower
limit at the worst sample, against 33.6 mV on the schematic at 04895b2; the drawn switches move it, as the
extraction of the three cells showed below, and the sizer does not model that shift. With the tile's wiring the
least DM margin rose from 63.39° (the signoff run of 098ab00, without it) to 68.08°, against the sizer's 71.2°
in hold. CMRR falls from 59.89 dB on the schematic to 49.07 dB on the tile, mostly the 7.0 fF between the drawn
array's two Cf (`unbuilt:layout:cf_balance`). signoff runs a row with samples at the tt samples only, so the
`_corners` copies in `signoff/integrator.toml` hold the same figures at every corner. `doc/budgets.md` has the
time of each bench. The linearity figures of signoff at tt agree with a plain ngspice run of the same deck and
netlist to the printed digit, and the reset noise of the pre-charge switches on the tile with kT/C of the drawn
Cf within 7 % (*Tile figures*).

### W/2 fault

The fault `input_pair_w_half` halves the input pair in the sizing that `ortho-sizer size` writes, at the same
currents, and rounds down to the multiple of four that the pair's two rows need (24 fingers a side against 52).
Its build draws the schematic and the layout again and extracts the tile, and then dc_gain_corners runs on
that extraction. `signoff run signoff/integrator.toml` on b4af342 gave the same figures as a faults run of the entry before it was taken into main:

| corner | simulated, 24 fingers | predicted, 26 fingers |
|---|---|---|
| tt | 67.04 dB | 67.5 dB |
| ss_hot | 66.94 dB | 67.3 dB |
| ff_cold | 67.08 dB | 67.4 dB |

The row holds at every corner, so the fault escapes, as the sizer predicted. We leave the design as sized,
and the escape is listed as `integrator:faults:input_pair_w_half`.

### Extraction shift of the three cells

`make extraction-cells` (`benches/checks/cells.tcl`) ran loop and linearity at tt on the schematic, with the
extracted OTA, and with the OTA and the three cells extracted, at commit 04895b2 (`doc/cells_extraction.md`):

| figure at tt | schematic | OTA extracted | all four extracted | shift of the three cells |
|---|---|---|---|---|
| least DM margin | 67.45° | 64.93° | 68.46° | +3.53° |
| least CM margin | 83.04° | 81.54° | 82.10° | +0.57° |
| charge gain | 257.96 mV/pC | 257.96 | 257.46 | × 0.9981 |
| zero level | −1.0036 V | −1.0036 | −1.0161 | −12.5 mV |
| nonlinearity | 0.0007 % | 0.0017 | 0.0040 | +0.0023 |

The charge gain falls by the 0.3 % of plate wiring that the extracted array adds to each Cf. The zero level
moves by 12.5 mV, a quarter of the row's window, which the drawn switches cause and the sizer does not model;
the tile's extraction will show whether it stays. The same script measures both Cf of the extracted array by
an AC run (1 V on one top plate, the current into its own bottom plate, every other port at ground): 7.7765 pF
for a and 7.7695 pF for b, 1.0034 and 1.0025 of the 7.7500 pF that the eight units give by hand. A missed unit
would read 0.875, and the measurement's test (`cf-missed-unit-*` in `tests/cells.test`) fails it on either side.
The 7.0 fF between the two is the plate wiring's, and it costs CMRR: at the 30 tt samples the cmrr bench reads
59.89 dB at its worst with the schematic array and 53.22 dB with the extracted one (`unbuilt:spec:cmrr`,
`unbuilt:layout:cf_balance`).

## Limits of this release

- The output common mode of the clocked circuit sits 24 mV above the DC-aided point of the static benches
  (`unbuilt:review:R1`). Vd, `vcmfb` and the virtual grounds agree within 3 mV. The linearity and settling
  benches clock one warm frame after that point, which brings it within 0.4 mV.
- The second method for the margin reads a step overshoot (0.04 % on the schematic, 2.0 % on the tile) with
  second-order relations, which are only approximate for this loop.
- The residue model leaves out the common-mode current through Cf as the pre-charge opens. The linearity
  bench counts the zero-charge frame after qfs in its rows, but at its 10 ns steps it resolves about 14 µV;
  the 1 ns clocked check `fullscale@CORNER` holds the residue to 2 µV.
- The clocked checks run outside CI (`make check-integrator`): the steady-state and step checks and the
  warm-up at tt only, the full-scale residue check and the nine-charge linearity run at tt, ss_hot and ff_cold.
- The tile is signed off with its wiring capacitance only, as the OTA is (`unbuilt:review3:T1`).
- The W/2 fault escapes with 66.94 dB at ss_hot against the 66 dB limit (`integrator:faults:input_pair_w_half`).
- The loop bench wires the four cells itself and adds the tile's wiring as capacitors taken from the two
  extractions. Couplings inside a cell that the tile changes are counted only as their difference, and the
  wires' resistance between the cells is left out.
- The Cf array interleaves its capacitors in y only, and its two Cf differ by 7.0 fF in the extraction
  (`unbuilt:layout:cf_balance`).
- The noise bench runs cycles of 180 ns rather than the corner's frame, and CMRR misses its stretch row
  because of the unequal pre-charge switches (*Noise, CMRR, PSRR and offset*).
- The 20 ns case of gate_settling misses by far (328.4 %, `unbuilt:spec:gate_settling`). The plan's analysis
  expects it out of reach at 1 mA; no design change has been tried for it.
- With every cell drawn, a linear projection puts op, openloop and loop at 1.2 times their CPU share and
  linearity at 1.08 times (`doc/budgets.md`,
  `unbuilt:review3:T1`).
- The benches and the clocked checks are plain decks, not xschem testbenches.
