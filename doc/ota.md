# Integrator OTA

The OTA of the integrator is a fully differential folded cascode with a PMOS input pair, sized by
`ortho-sizer size integrator` for least area against the locked limits and drawn by `ortho-sizer schematic
integrator` as the xschem cells `ota` and `input_pair`. Its common-mode feedback acts on part of each folding
sink through the port `vcmfb`, which the SC-CMFB drives in the integrator and a DC servo drives in the
benches.

## Circuit

| port | function |
|---|---|
| in_p, in_n | inputs (virtual grounds of the integrator) |
| out_p, out_n | outputs, out_p rises with in_p |
| vcmfb | common-mode control, gates of the CMFB share of the folding sinks |
| ibias | reference current into an NMOS diode (10 µA from the bench) |
| vdd, vss | 3.3 V supply and ground |

The input pair is the `input_pair` cell with its common-centroid finger plan, its bulk on the tail node. Side
A (gate in_p) drains into the folding node under out_n. Each folding node has an NMOS sink split into a part
on the ibias diode and a CMFB part on `vcmfb` (half the fingers), an NMOS cascode up to the output and, above
the output, a PMOS cascode and a PMOS source.

Every current is a mirror of ibias at equal L and density. The NMOS reference diode has the L of the sinks
and feeds three NMOS mirror branches (PMOS source diode, tail diode, PMOS cascode-gate diode), and the PMOS
source diode feeds one PMOS branch into the NMOS cascode-gate diode. Finger counts are rounded to whole units
of each mirror, and the sink takes the tail half plus the branch current. The cascode gates come from single
diodes sized from the tables so that the folding node and the PMOS source drop sit where the sizer put them.
The bias draws five times ibias, 50 µA, reference included.

Every device is a number of 2 µm fingers of sg13_hv_nmos or sg13_hv_pmos, one kit instance per finger in the
schematic. The layout draws the fingers of a row on shared diffusion (section Layout), and LVS merges the
parallel fingers again. The table fingers have the same width, so a device of n fingers is n times the
table. The dummies at the row ends share diffusion with the rows, so the schematic holds them too (XDUM, each
shorted on its strip with its gate on vss or vdd).

## Sizing

The sizer reads the locked limits (`--limits`, default the project's copy) and the design choices in
`spec/integrator.tcl`: vocm and the input common mode at vdd/2, ibias, the currents to try, the L and gm/ID
choices of each role and the margin of each row. Each role is sized by gm/ID at tt, and every figure is then
predicted at each corner from the tables at the role's current density, so that the fingers stay fixed across
corners as they do on silicon.

| figure | model |
|---|---|
| currents | each mirror output at its own drain voltage against its diode, through the whole bias chain (reference, feeds, PMOS diodes, tail and sources), solved together with the folding node and source drop at each corner; the CMFB sets each sink to the pair plus the branch |
| supply current | ibias, the four feeds, the tail and both PMOS sources, as the mirrors give them |
| DC gain | Norton transconductance of each side with the output shorted, times the two cascode output resistances in parallel; each cascode acts with gm + gmb, and every gds is the device's own at its VDS and VSB |
| swing gain and nonlinearity | the same gain at Vd = −1 V, the middle and full scale at cap bcs (+1.22 V), at 3.0 V; 1/A quadratic through the three points, integrated over the output, referred out by 1/β of integrate at cap bcs and fitted with a line over nine charges |
| DM phase margin | crossover gm1 β / CL against the folding-node pole gm(cascode) / C(fold), junctions included, in integrate and hold, less atan(1/8) for the input switch; the least is kept |
| output current | min(I_tail/2, I_branch) at the worst corner against qfs over the 200 ns pulse, plus cload times the output slope |
| hold noise | white and 1/f input noise of pair, sink and source over the hold bandwidth, from the frame rate up, referred out by 1/β (the OTA's part only) |
| area | each row of fingers with its two end dummies takes ((fingers + 2) × (L + 1.37 µm) + 9.9 µm) × 10.53 µm, fitted to the input pair as signoff measures it (706.46 µm² for two rows of 8 + 2 at L 1 µm, 1230.1 µm² for two rows of 24 + 2 at L 0.5 µm) |
| block area | in the search, the OTA's outline plus both Cf as their array draws them, plus 10 % for SC-CMFB, switches and routing; once the parts are sized, the integrator tile's outline (*Integrator*, section Tile); either held under the area row less 5 % |
| W/2 gain | the chosen design with the pair's fingers halved at the same current |

The rows are judged with the fingers as drawn (the kit's `pre_layout=0`) and with the wiring allowances of the
spec, 0.1 pF on each virtual ground and each output. The schematic's fingers take the kit's default
`pre_layout=1`, whose longer charge length and overlaps stand in for wiring and give 30 to 50 % more gate
capacitance at short L, and the schematic draws no wiring. So the sizing also writes `predicted_schematic`,
the same figures with the gate capacitances of `pre_layout=1` fingers (a second finger in each table sweep)
and without the wiring allowances. `ortho-sizer compare integrator` holds the simulation to that prediction.

The input switch between each virtual ground and the OTA input is sized afterwards to put its pole 8 times
above the hold crossover, so 7.1° of lag is taken off here. The reset state, the CM margin, the switches and
the SC-CMFB are sized and judged after the search, with the drawn loop, as *Integrator* sets out. The kept
design meets the rows the sizer predicts (supply current, output current, block area, DC gain, DM and CM
margins, nonlinearity, the reset residue and the OTA's share of hold noise).

The search goes role by role. Each role (pair, tail, sink, NMOS cascode, PMOS cascode, PMOS source) takes
every L and gm/ID of its list at each pair and branch current, and an option is dropped when it leaves
saturation at a corner or leaves no room for the stack above it. The sink and the source fix the folding node
and the source drop, at the worst corner's saturation voltage plus the headroom margin, rounded up to 50 mV.
The options left are thinned to those that no other beats in area and in each of the role's own figures (gm,
gds, capacitance, node voltage), and spread evenly by area to eight. Thinning always keeps the longest-L option
and the option of highest gm/gds of each role, which high gain needs, so a role brings at most ten options.
The tail is not searched further: each pair takes the least-area tail that stays in saturation under it at
3.0 V at every corner. The product of the survivors is then searched in order of area. A branch is cut when its
area cannot beat the fifth-best design found or leaves no room under the area row, or when the gain or the DM
margin with an ideal PMOS half already misses its row. A candidate whose cascode-gate diodes cannot reach the
gate voltages of its cascodes at 10 µA, with the longest L of the cascode's list, fails on headroom. Each of
the five least-area designs that meet every row is then given its bias devices, its currents and node voltages
solved at each corner, and judged again, and the first that still meets every row is kept.

What bounds the search is therefore the grid of each role (the L and gm/ID lists), the currents tried, the
thinning to ten options a role, the five candidates carried past the bias, and the nominal node voltages at
which the search judges before the bias is drawn. Role options are built once a process and reused by every
sizing of a sweep.

A specification that no design meets stops with exit status 1. Before it gives up, the sizer names a role and
the bound that stops it, and when that role lost options to thinning it searches once more with the role's
whole Pareto front. The rules are these:

| binding row | role and bound named |
|---|---|
| dc_gain or nonlinearity | the half (NMOS or PMOS) that sets the output resistance of the best-gain candidate, and in it the role furthest below the highest gm/gds its options reach; if every role of that half holds its best option, "the longest L of the grid" when that option has the longest L, else "headroom at 3.0 V" |
| supply_current, output_current | no single role, "output current" |
| headroom of a role | that role, "headroom at 3.0 V" |
| diff_phase_margin, cm_phase_margin | the NMOS cascode, "a phase margin" |
| area | no single role, "the area row" |

The message names each row that no design met, with the best value seen, and ends with the role and the bound.

## Margins

Each margin in `spec/integrator.tcl` is the model error, plus the spread over the 30 tt samples, plus the
shift from the schematic to the extracted netlist. The extraction shift is now that of the whole tile, and each
column takes the worse of two forms. The first is the tile with its wiring capacitance, as signoff simulates
it: op and openloop on the tile's extraction, loop on the four extracted cells with the tile's wiring
(*Extraction shift*, `make extraction` on the tree of this change). The second is the drawn OTA with the wires'
resistance (*Extraction shift* as committed at dd96cc4, run at 4ed6c68), since the tile has not been simulated
with its resistance (*Budgets*, section The tile). The model error comes from two sizings with the model of
this release, an intermediate one (not committed) and the committed one, and the spread from the schematic.

| figure | model error | tt sample spread | extraction shift | sum | margin |
|---|---|---|---|---|---|
| DC gain (dB) | 0.47 (intermediate, ss_hot, prediction low); 0.14 (committed, tt, prediction high) | 0.39 (intermediate, openloop, sample 19) | 0.24 (OTA with resistance, tt and ff_cold; 0.00 on the tile) | 1.10 | 1.1 |
| DM phase margin (°) | 2.36 (intermediate, integrate at ss_hot); 1.39 (committed) | 0.62 (intermediate, loop, sample 28) | 2.10 (OTA with resistance; the tile raises it by 5.48 to 6.27) | 5.08 | 5.1 |
| CM phase margin (°) | 1.40 (intermediate); 1.98 (committed) | 0.17 (intermediate, loop, sample 14) | 0.70 (OTA with resistance; the tile raises it by 0.26 to 0.63) | 2.85 | 2.9 |
| supply current (share) | 6.6 % before the mirrors were modelled; 0.3 % after (committed, ff_cold) | 4.75 % (intermediate, op, sample 11) | 0.5 % (OTA with resistance, ff_cold; 0.0 % on the tile) | 5.55 % | 0.06 |

The tile's wiring loads the outputs, so the crossovers fall and both margins rise on the tile, while the gain
and the supply current do not move with capacitance alone. The DM margin falls from 6° to 5.1° and the CM
margin from 3.9° to 2.9°. Neither row binds, and the sizing is the same.

The spread over the tt samples on the extracted tile is wider than the schematic's in three columns. The
signoff run on the tree of this change reads 0.51 dB of gain (tt 69.45 dB, sample 4 at 68.94 dB), 0.89° of
DM margin (68.97°, sample 10 at 68.08°), 0.12° of CM margin and 6.5 % of supply current (0.341 mA, sample 25 at
0.363 mA). With these spreads the margins would be 1.3 dB, 5.4°, 2.9° and 0.08, and the sizer then takes
another design, a pair of 100 µA a side and a tile of 15,757 µm² (0.8 % more), although the tile meets every
row by at least 2.9 dB and 13° on its extraction. The rule keeps the schematic's spread for now
(`unbuilt:review3:T4`). A trial of those margins also found that a candidate whose tile could not be drawn
stopped the sizing. Such a candidate is now refused and the next one taken (`tile-refuse` in
`tests/sizer.test`).

The other margins are not set by this rule yet, and are kept:

- nonlinearity (the key `swing_gain`, 0.5 of the limit): the sizer predicts only the part that finite gain
  gives, 0.0004 to 0.0009 %, while the linearity bench measures 0.0033 % at most with the switches and the step
  error of the bench in it (*Integrator*, section Sign-off). The row is 75 times above the simulated figure, so
  the margin buys no area.
- hold noise (0.5 of the limit): the sizer predicts the OTA's share only; the noise bench gives 0.12 to 0.19 mV
  in all, 1.0 to 1.3 times that share, with about ±15 % run to run from the unseeded trnoise sources.
- output current (0.25), headroom (0.05 V) and area (0.05): no bench measures output current or the headroom of
  each device against the model. The area of a design with its bias drawn is the floorplan of the layout
  generator, which equals the drawn outline (section Layout).

The gain margin was 3 dB and stacked on a prediction 2.0 to 2.8 dB low, so the locked design was over-sized
for the one row that binds.

## Benches

The op and openloop benches run on the `integrator` cell and are described in *Integrator*, section Loop
bench, with their DC aids. openloop reads the gain at 10 Hz as the differential output over the differential
voltage at the OTA inputs, with the integrator in integrate and Vd held at 0. Above a few kHz Cf carries the
virtual grounds straight to the outputs, so the crossover and the second pole are read from the loop bench.

## Sized design

The sizing of commit 6a7e548 (`make`, the project's specification and limits):

| role | device | L (µm) | fingers of 2 µm | current at tt (nominal) |
|---|---|---|---|---|
| input pair, each side | sg13_hv_pmos | 0.5 | 52 | 71.5 µA (60) |
| tail | sg13_hv_pmos | 0.5 | 24 | 143 µA (120) |
| folding sink, each side (12 fingers on vcmfb) | sg13_hv_nmos | 0.8 | 24 | 142 µA (120) |
| NMOS cascode, each side | sg13_hv_nmos | 1.5 | 48 | 70.1 µA (60) |
| PMOS cascode, each side | sg13_hv_pmos | 0.5 | 17 | 70.1 µA (60) |
| PMOS source, each side | sg13_hv_pmos | 0.6 | 24 | 70.1 µA (60) |

The bias takes 2 fingers for the reference diode and each NMOS feed, 4 and 2 for the source and tail diodes,
2 fingers at L 5 µm for the NMOS cascode-gate diode and 4 at L 5 µm for the PMOS one. The short mirrors run
their outputs 17 to 19 % above the nominal currents at tt, because each output sits at a lower drain voltage
than its diode; the sizer now predicts that, and the op bench agrees within 0.3 % at every corner. The rows
closest to their margins are the DM margin in hold (69.0° at ss_hot against the 61° that limit and margin ask,
drawn form) and the DC gain (69.4 dB at ss_hot against 66.9 dB). Five smaller candidates of the search failed
because their NMOS cascode-gate diode cannot reach 1.41 to 1.49 V at 10 µA with L 5 µm, so the search now
refuses such candidates before it judges them.

Predicted figures of the same run (drawn form, with the wiring allowances):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| DC gain (dB) | 69.6 | 69.4 | 69.6 |
| gain at Vd −1 V, middle, +1.22 V, 3.0 V, cap bcs (dB) | 68.3, 69.1, 67.6 | 67.8, 68.8, 66.7 | 68.5, 69.1, 68.0 |
| nonlinearity from finite gain (%) | 0.0006 | 0.0009 | 0.0004 |
| folding-node pole (MHz) | 259 | 227 | 296 |
| DM phase margin, worst state (hold) (°) | 69.4 | 69.0 | 69.5 |
| CM phase margin, worst state (hold) (°) | 81.1 | 81.4 | 80.4 |
| input noise, white, differential (nV/√Hz) | 10.8 | 12.8 | 8.7 |
| OTA output noise in hold (mV rms) | 0.137 | 0.150 | 0.120 |
| folding node, PMOS source drop (V) | 0.351, 0.369 | 0.384, 0.399 | 0.316, 0.338 |
| supply current (mA) | 0.341 | 0.331 | 0.355 |
| DC gain with the pair's W cut to half (dB) | 67.5 | 67.3 | 67.4 |

The sizing of this release (`ortho-sizer size integrator` with the shield in the output load, *Integrator*,
section Tile) keeps every role above and predicts a DM margin in hold of 71.2, 70.4 and 71.7°, a CM margin
in hold of 83.2, 83.4 and 82.7° and an OTA output noise in hold of 0.120, 0.132 and 0.106 mV at tt, ss_hot
and ff_cold; the 0.41 pF of shield on each output lowers the crossover.

The drawn OTA takes 6,383 µm² (section Layout); the area model of rows of single fingers gave 12,125 µm² for
the same sizing, and the block estimate was then 22,951 µm² (29,266 µm² with the old model) against the 40,000 µm²
row. With the Cf array drawn (*Integrator*, section Layout of the parts) it read 20,846 µm², the OTA and the
array's 12,568 µm² with the spec's 10 % for the SC-CMFB, the switches and the routing; the four drawn cells
side by side take 22,660 µm². With the tile drawn (*Integrator*, section Tile) the block area is the tile's
outline, 15,638 µm², since the OTA, the switches and the SC-CMFB's switches sit under the array. The W/2 cut leaves the predicted gain 1.3 to 1.5 dB above the dc_gain
limit, so the planned fault would still escape; it stays listed.

## Prediction against simulation

`ortho-sizer compare integrator` on the netlists of commit 6a7e548, kit corner models, one ngspice run per bench
and point, against `predicted_schematic`. The swing gains come from openloop at 3.0 V with its DC loop holding
Vd at each swing point. The crossovers and margins are those of the loop bench in each state, zero and full
scale; the table gives the states that bind and the ones that miss. `predicted-simulated-gain` in
`tests/ota.test` holds supply current, gain and swing gains within 1.1, `predicted-simulated-loops` the
crossovers within 1.1, the margins within 10° and the second pole within 1.5.

| corner | figure | predicted | simulated | ratio |
|---|---|---|---|---|
| tt | supply current (mA) | 0.341 | 0.341 | 1.000 |
| tt | DC gain (dB) | 69.59 | 69.45 | 0.984 |
| tt | gain at Vd −1.00, +0.11, +1.22 V (dB) | 68.28, 69.08, 67.57 | 67.88, 68.94, 67.07 | 0.955, 0.983, 0.944 |
| tt | DM crossover in hold, integrate, reset (MHz) | 89.4, 56.2, 21.4 | 87.2, 53.1, 19.3 | 0.975, 0.945, 0.901 |
| tt | CM crossover in hold, integrate (MHz) | 44.0, 25.6 | 42.3, 24.1 | 0.961, 0.940 |
| tt | DM, CM margin in hold (°) | 65.4, 79.7 | 68.1, 83.7 | +2.7, +4.0 |
| tt | second pole (MHz) | 195 | 216 | 1.108 |
| ss_hot | supply current (mA) | 0.331 | 0.331 | 1.000 |
| ss_hot | DC gain (dB) | 69.39 | 69.29 | 0.989 |
| ss_hot | gain at Vd −1.00, +0.11, +1.22 V (dB) | 67.78, 68.85, 66.73 | 67.44, 68.73, 66.35 | 0.962, 0.987, 0.958 |
| ss_hot | DM crossover in hold, integrate, reset (MHz) | 77.4, 51.8, 21.9 | 75.1, 48.6, 18.7 | 0.970, 0.937, 0.853 |
| ss_hot | CM crossover in hold, integrate (MHz) | 37.3, 21.8 | 37.2, 21.4 | 0.999, 0.981 |
| ss_hot | DM, CM margin in hold (°) | 64.6, 80.1 | 67.7, 83.8 | +3.1, +3.7 |
| ss_hot | second pole (MHz) | 163 | 183 | 1.123 |
| ff_cold | supply current (mA) | 0.355 | 0.356 | 1.003 |
| ff_cold | DC gain (dB) | 69.61 | 69.58 | 0.997 |
| ff_cold | gain at Vd −1.00, +0.11, +1.22 V (dB) | 68.48, 69.11, 67.97 | 68.17, 69.10, 67.51 | 0.965, 0.998, 0.948 |
| ff_cold | DM crossover in hold, integrate, reset (MHz) | 105.4, 63.2, 23.9 | 103.8, 60.3, 22.1 | 0.984, 0.955, 0.927 |
| ff_cold | CM crossover in hold, integrate (MHz) | 54.0, 31.3 | 49.8, 28.2 | 0.922, 0.899 |
| ff_cold | DM, CM margin in hold (°) | 65.8, 79.0 | 67.9, 83.4 | +2.1, +4.5 |
| ff_cold | second pole (MHz) | 235 | 255 | 1.088 |

Gain, swing gains and supply current hold within 1.06, and every crossover but two groups within 1.1. The DM
crossover in the three reset states reads 0.853 to 0.901 at tt and ss_hot, and the CM crossover in integrate
0.899 at ff_cold, just past the factor; both are listed misses of `predicted-simulated-loops`. Neither state
binds a margin (the reset margins are above 115°). With this release's sizing, whose input and feedback
switches take one finger (section Sized design), `predicted-simulated-loops` reads the DM crossover in the
reset states at 0.849 to 0.898 at tt and ss_hot, and the CM crossover at ff_cold at 0.879 to 0.908 in
reset_cm2, integrate and hold; the listed miss carries those figures. With the body effect left out (`side_gain` with body 0)
the same design reads 2.0 to 2.3 dB lower (67.1 to 67.6 dB), about the error of the gain of 5e1e4ed. Before the schematic's gate capacitances
were in the prediction, the second pole read 0.85 and the crossovers 0.82 to 0.90.

## Sweeps

`ortho-sizer sweep integrator --row ROW --from A --to B --steps N` sizes the block at each limit of one row,
the rest of the limits held, and writes a table that `doc/plot_sweep.py` draws. The two sweeps below ran on
the tables and specification of commit 6a7e548, one core each.

![Least block area against the dc_gain limit](sweep_dc_gain.png)

| dc_gain limit (dB) | block (µm²) | OTA (µm²) | supply (mA) | predicted gain (dB) |
|---|---|---|---|---|
| 60 | 26,172 | 9,311 | 0.536 | 62.16 |
| 62 | 27,534 | 10,550 | 0.355 | 65.79 |
| 64 | 28,424 | 11,359 | 0.419 | 67.25 |
| 66 | 29,266 | 12,125 | 0.355 | 69.39 |
| 68 | 30,800 | 13,519 | 0.351 | 71.38 |
| 70 | 31,839 | 14,464 | 0.351 | 72.96 |
| 71 | 36,758 | 18,936 | 0.350 | 73.41 |
| 72 | no design: the area row (printed as a search miss, since the 73 dB design fits) | | | |
| 73 | 37,325 | 19,451 | 0.353 | 75.52 |
| 74 | no design: headroom at 3.0 V | | | |

The sweep ran from 60 to 74 dB in 1 dB steps (229 s); the odd limits not shown lie between their
neighbours. The area never falls as the limit tightens, and the one search miss is listed
(`miss:reach-inside`): the search judges at nominal node voltages before the bias is drawn, and its five
least-area candidates at 72 dB all fail on area once it is. Above 73 dB the sizer stops on headroom at 3.0 V.

![Least block area against the supply_current limit](sweep_supply_current.png)

The sweep of supply_current from 1.0 to 0.3 mA in 0.05 mA steps (214 s) gives the design of the locked
table, 29,266 µm² and 0.355 mA, at every limit down to 0.40 mA. At 0.35 mA and below no design is found, and
the bound is the output current: the least currents that give 60 µA a side draw 0.351 mA, more than the
0.329 mA that the limit less its 6 % margin leaves.

Two points of the dc_gain sweep were drawn and simulated (`ortho-sizer size`, `schematic` and `compare` with
the limit changed in a copy of the limits): at 62 dB the openloop bench gives 65.61 to 66.40 dB over the
corners and the hold margins are 74.7° (DM) and 86.2° (CM) or more; at 70 dB it gives 72.94 to 73.12 dB with
hold margins of 72.2° (DM) and 81.3° (CM) or more, against limits of 55° and 50°. Both hold the rows at their
limits; the compare runs of both points show the same reset-crossover misses as the table above. The two supply points 1.0 and 0.40 mA give the sizing of this
release, whose simulation is in the section above.

## Crossings

The specification's ranges allow sixteen crossings beyond the three corners: ss or ff, at −40 or 85 °C, at
3.0 or 3.6 V, with cap bcs or wcs (*ortho-sizer architecture*, section Specification). The tables hold the
four process and temperature pairs they need (*Device tables*), so the sizer predicts every row it models at
each crossing. The chosen design's bias is solved there from the tt nodes, and the crossing is judged with
the same margins as a corner. A candidate that misses a row or its headroom at a crossing is refused as at
a corner, and the next candidate of the search is tried. `ortho-sizer size integrator` prints the worst
crossing of each row and writes the figures in the schematic's form as `predicted_crossings`.

Worst crossings of the sizing at commit c742a9d (drawn form, with the wiring allowances):

| row | worst crossing | predicted | limit less margin |
|---|---|---|---|
| supply current | ff_cold_3v6_bcs | 0.368 mA | 0.94 mA |
| output current | ss_hot_3v0_bcs | 66.6 µA | 54.7 µA |
| DC gain | ss_hot_3v0_bcs | 68.86 dB | 66.9 dB |
| DM phase margin | ff_cold_3v6_wcs | 62.5° | 61° |
| CM phase margin | ff_cold_3v6_bcs | 80.4° | 52.5° |
| nonlinearity | ss_hot_3v6_bcs | 0.0010 % | 0.125 % |
| hold noise | ss_hot_3v0_bcs | 0.150 mV | 1.0 mV |
| reset residue | ss_hot_3v0_wcs | 1.0 µV | 50 µV |

Every crossing meets every row, so the design of the three corners stands and no crossing row was added.
The DM margin is the closest, 1.5° above what limit and margin ask.

`make crossings` runs op, openloop, loop and linearity at each crossing on the schematic netlists, one run
folder each under `build/runs/crossings/`, and holds every binding row that those benches print against its
limit. The table of crossing by row, with the prediction beside each simulated figure, is *Crossings*. In
the runs of commits c742a9d and 5e24edf, which gave the same figures, every crossing met every row. Against the prediction in the schematic's form:

- supply current agrees within 0.4 % and the charge gain within 0.15 %;
- the DC gain lies 0.00 to 0.21 dB under the prediction, lowest at ss_hot_3v0_bcs (68.74 dB);
- the DM margin lies 2.1 to 3.2° above it and the CM margin 2.7 to 5.1° above it;
- the zero level reads −1.0018 to −1.0033 V, where the sizer gives the pre-charge level −1.0 V alone;
- the nonlinearity reads 0.0004 to 0.0036 %, at the resolution of the linearity bench, against 0.25 %.

The test `crossing-against-prediction` in `tests/crossings.test` runs the op bench at ss_cold_3v0_bcs and
holds the pair's common source (2.3421 V in the run above) within 20 mV of its prediction (2.3428 V), while the
predictions at the swapped temperature, process and supply lie 115 mV or more away.

## Layout

`ortho-sizer layout ota` draws the OTA of a sizing in Magic (`layout/ota.tcl` on the row generator
`layout/rows.tcl`), with the kit's device generators and the finger plans of `lib/rows.tcl` and
`lib/ota_layout.tcl`, which also give the schematic its dummies. `make layout` draws it after the input pair.

![OTA layout](ota_layout.png)

The picture is made by `doc/render_layout.py` from `build/gds/ota.gds` (`make picture`): Metal3 in violet,
Metal2 in orange, Metal1 in blue, diffusion in green and gate poly in red.

### Floorplan

The devices stand in four groups, each in its own guard ring, stacked in one column with the input_pair cell
on top. A spine of Metal3 lines at the left carries every net, one line a net, and every row reaches it on
Metal2. Outline sizes of the sizing above, as `make layout` printed them in the CI run of 3b4f285 (rings
included, NWell and thick oxide outside them not):

| group, bottom to top | ring | rows | outline (µm) |
|---|---|---|---|
| n_fold: folding sinks and their CMFB shares, both sides; the reference diode and the three NMOS feeds | p+ to vss | 2 of 30 fingers, L 0.8 µm | 38.94 × 14.98 |
| n_casc: NMOS cascodes, both sides; the NMOS cascode-gate diode | p+ to vss | 6 of two segments of 10 fingers, L 1.5 µm; 1 of 4, L 5 µm | 42.64 × 33.80 |
| p_casc: PMOS cascodes, both sides; the PMOS cascode-gate diode | n+ in NWell to vdd | 2 of two segments, of 10 and of 11 fingers, L 0.5 µm; 1 of 6, L 5 µm | 35.82 × 17.20 |
| p_src: PMOS sources, both sides, with their diode and the NMOS-cascode feed; the tail with its diode | n+ in NWell to vdd | 2 of 30 fingers, L 0.6 µm; 1 of 28, L 0.5 µm | 32.94 × 17.50 |
| input_pair (*Input pair*) | n+ in NWell to tail | 2 of 54 fingers, L 0.5 µm | 56.06 × 13.48 |

Finger counts include the dummies. The cell's outline is 58.11 × 109.85 µm, 6,383 µm², with NWell and thick
oxide past the rings. The generator cuts each family's rows to one length from 16 to 96 µm in 2 µm steps and
takes the length of least outline (34 µm here, the shorter on a tie), and the sizer's area for a design
with its bias drawn is that same floorplan (`ortho::ota_layout::estimate`), so the predicted and drawn
outlines agree to the digit (6,383.4 µm² both; `layout-estimate-gds` in `tests/ota_layout.test` holds them
within 1 %).

### Rows

A row segment is one kit device of many fingers with a gate contact on top of each finger, so neighbouring
fingers share the diffusion strip between them; the strip pitch is L + 0.38 µm, against L + 1.37 µm for
fingers on their own diffusion. Each strip carries Metal1 and reaches the Metal2 track of its net through
Via1. Three tracks fit over the diffusion of a 2 µm finger and the rest go below it. Each gate rises in
Metal1 from its contact to a Metal2 track above the row. All tracks run left over the ring to the spine,
where Via2 joins them to their lines, so nothing is routed above Metal3 and Metal4 stays free for the shield
under the Cf array.

A dummy stands at both ends of every segment. Its two strips are the segment's end strip, so it is shorted,
and its gate is on the ring's net (vss for NMOS, vdd for PMOS), so it is off. LVS compares the dummies as
devices, so the schematic holds them; in the sizing above there are 46 in the OTA and 4 in the pair.

### Matching

- Members on one source net share a run of diffusion in units of two fingers around a drain strip. Half of
  each member's units are spread evenly over the left half of the run, and the right half is the left half
  read backwards, so each member is centred. A member with an odd number of units puts one in the middle;
  a second such member puts its unit at the two ends as single fingers, so the run stays its own mirror
  image. A run longer than a row is cut at the unit boundary nearest each even place.
- In n_fold the sinks of both sides and both CMFB shares are spread through the same rows, with the reference
  diode and two of the feeds it mirrors in the middle and the third feed split between the two ends, so each
  CMFB share is matched with its bias share and each mirror sits with its reference. The two rows are the two
  halves of one run.
- The cascodes of the two sides have different sources (fold_p and fold_n, drop_p and drop_n), so they can't
  share diffusion. Each side has its own segments, and the rows alternate the sides' order (P then N, then
  N then P) over an even number of rows.
- The PMOS sources share rows with their diode, and the tail with its diode. The cascode-gate diodes are at
  L 5 µm and stand in their own rows inside their cascodes' rings.
- The input pair is common-centroid in two rows, each the mirror image of the other (*Input pair*).

### Nets

Every net is reachable on its Metal3 line at the left edge, labelled at the line's top. The ports are
in_p, in_n, out_p, out_n, vcmfb, ibias, vdd and vss, and the inner nets that the benches probe are labelled
on their lines as well: fold_p, fold_n, tail, drop_p, drop_n, vbt, vbp, vcn and vcp. The first six lines
continue the input pair's own lines (in_p, in_n, fold_n, fold_p, tail and the pair's well), which Metal2
joins to the tail below the pair. vdd and vss are 1.2 µm wide, every other line 0.3 µm. Each ring is tied to
its line by Metal2 at its lower left corner.

### Finger width

The generator draws fingers 2 or 4 µm wide and refuses any other width. The device tables are swept with
2 µm fingers, and a 4 µm finger does not match them: at the tables' own bias points a 4 µm NMOS finger at
L 0.8 µm draws 13 to 18 % less current per µm than the 2 µm table at gm/ID 6 to 14, and 4.7 % less at L 1.5 µm;
PMOS fingers at L 0.5 and 0.6 µm draw 3.9 to 4.6 % less (single-point ngspice runs at tt against
`ortho-sizer lookup` on the tables of 9874507, outside CI). Every role of the sizing therefore keeps 2 µm fingers, until tables are
swept at 4 µm.

### Layout rule check and faults

`make check-layout` runs `layout/check_rules.py` on the pair and on the OTA (*Input pair*, section Layout
rule check). In the OTA it finds five closed rings and 25 rows, and each row's end fingers must be dummies
shorted with their gate on the ring's net. `tests/check_rules.test` damages the OTA's GDS (a ring opened by
5 nm in an NMOS group, a PMOS group and the pair, a tap removed, the ring types swapped, the contacts removed,
an end dummy cut away in rows of each kind, a dummy 5 nm narrower than its neighbour and the reverse), and
every damage must be reported. Two faults in `signoff/integrator.toml` guard the check on the OTA:
`tests/faults/ota_no_end_dummies.patch` draws the families of one member without dummies, and
`tests/faults/ota_open_ring.patch` erases a piece of one ring.

### Sign-off and extraction

In the CI run of commit c7e125f, `signoff run` passed drc, lvs and pex for `ota`: no DRC error in the kit's
deck, the layout equal to the schematic in ports, wiring and device sizes, and an extracted netlist of 428
devices (`ota.wiring_fF` 915.57). `ota.area_um2` was 6,383.38 µm², the figure the sizer predicts. The four
layout faults were caught.

signoff simulates the OTA with its wiring capacitance only (98 capacitors). Magic's extraction with the wires'
resistance too holds 2,660 resistors and 388 capacitors, and with it every bench ran three to four times as
long as on the schematic (*Budgets*, section The drawn OTA), which CI can't hold. Of the benches signoff
runs, only the loop bench instantiates the OTA itself, so its margin rows are the ones that run on the
extraction in this release; the other benches run on the integrator's schematic until the integrator is
drawn.

`make extraction` runs op, openloop and loop at each corner with the extracted OTA in place of its schematic
and every other cell as a schematic. Against the schematic, in both forms:

| figure | capacitance only (*Extraction shift*, cd9d3b3) | with resistance (at dd96cc4, run at 4ed6c68) |
|---|---|---|
| DC gain | −0.01 to 0.00 dB | −0.23 to −0.24 dB (−0.22 to −0.25 dB at the swing points) |
| least DM phase margin (hold) | −2.41 to −2.68° | −1.99 to −2.10° |
| least CM phase margin (hold) | −1.36 to −1.72° | −0.32 to −0.70° |
| DM and CM crossovers | × 0.92 to 0.98 | × 0.93 to 0.99, × 0.93 to 0.94 in hold |
| second pole | × 0.81 to 0.82 | × 0.84 to 0.85 |
| supply current | × 1.000 | × 1.004 to 1.005 |

The wiring loads the folding nodes and the outputs, so the crossovers and the second pole come down and the
margins with them. The wires' resistance costs a quarter of a dB of gain in the rails and hides part of the
capacitance behind it, so the margins fall less with it than without. The margins take the worse of the two
(section Margins). Two extractions with resistance of the same layout gave DM shifts of 2.10 and 2.12° at
ss_hot; Magic names the RC nodes differently from one extraction to the next, with the same devices and
values, and the runs differ by that much.

## Sign-off

`signoff run signoff/integrator.toml --only spec` on the build of this sizing (697 s on 5 cores) met every row
on the schematic at every corner and tt sample except the noise rows, whose ff_cold run found no operating
point in integrate: the noise bench's nodesets still held the bias of the earlier sizing inside the OTA.
They were dropped, the starting point now follows each state, and `signoff sim signoff/integrator.toml
noise` then met both rows (hold_noise 0.139 to 0.179 mV, noise_method 0.895 to 0.934). The rows stay pending
only because the cells have no layout. Of the stretch rows psrr is met at 60.8 dB, cmrr is missed at 58.2 dB
as before, and offset_spread is now missed (3σ about 9.4 mV against 5 mV; 4.71 mV at 5e1e4ed), because the
sizer has no offset model and least area shortened the pair and the sinks. It is listed in the pending file.

With the OTA drawn, the loop bench runs on its extraction with the wiring capacitance (section Layout),
with the SC-CMFB, the Cf array and the switches as schematics. In the CI run of c7e125f the DM margin was
63.61° at the worst of the 30 tt samples and 64.20° at the worst corner (ss_hot), against 55°, and the CM
margin 80.99° and 80.73° (ff_cold) against 50°. Every other row ran on the integrator's schematic as before.

The noise ratio now reads 0.895 to 0.934 with a sigma of 0.024 to 0.028 run to run, because the faster OTA
puts 9 to 13 % of its noise beyond the 500 MHz of the 1 ns noise step. That leaves the 0.85 limit about 2σ
away at tt and ff_cold, so an unseeded run can miss it by chance; a 0.5 ns step would cost about twice the
bench's time, which is already over its share.

## Run time

On one core of this machine, the sizing of 6a7e548 took 33.3 s with the parts around the OTA and built
1,155 role options (the rest reused from the first pair of currents), and evaluated 385 joint candidates with
872 NMOS halves bounded. The sizer of 5e1e4ed took 27.2 s on the same tables, with 3,087 role options, 276
joint candidates and 1,372 halves. `sized-count` in `tests/sizer.test` holds the counts at most 4,000 and
2,500. Judging the crossings adds four tables to load and sixteen bias solutions with their loop figures.
The same sizing took 39.0 s at 3009a16, without them, and 63.7 s at c742a9d, one core each.

## Limits of this release

- Hold noise is the OTA's share only; kT/C of the switches is in the noise bench.
- The crossings run on the schematic only. Their runs on the extracted netlist wait for the drawn cells.
- Every role keeps 2 µm fingers, because the tables are swept at that width only (section Finger width).
  4 µm fingers would halve the extracted benches' run time (*Budgets*, section The drawn OTA).
- The search judges candidates at nominal node voltages before the bias is drawn, which costs the miss at 72 dB
  of the dc_gain sweep.
- The sizer has no offset model, so the offset stretch row is no longer met.
- The role search ranks a role's options by the row weights of single fingers on their own diffusion; only a
  design with its bias drawn is measured by the layout's floorplan (section Layout). Weights refitted to the
  drawn rows (L + 0.38 µm a finger, 11.7 µm of height) left the search with 8 survivors a role without a design
  whose bias could be drawn: its five least-area candidates all missed the NMOS cascode-gate diode's headroom.
  With 16 survivors it found a design of 6,234.6 µm² floorplan against 6,313.7 µm² for the one kept (one run
  each, outside CI, on the working tree before 9874507, whose finger plans then gave the kept design
  6,313.7 µm² where 9874507 gives 6,383.4 µm²).
