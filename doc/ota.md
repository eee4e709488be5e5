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

Every device is a row of single 2 µm fingers of sg13_hv_nmos or sg13_hv_pmos, one kit instance per finger, as
the layout will draw them. The table fingers have the same width, so a device of n fingers is n times the
table.

## Sizing

The sizer reads the locked limits (`--limits`, default the project's copy) and the design choices in
`spec/integrator.tcl`: vocm and the input common mode at vdd/2, ibias, the currents to try, the L and gm/ID
choices of each role and the margin of each row. Each role is sized by gm/ID at tt, and every figure is then
predicted at each corner from the tables at the role's current density, so that the fingers stay fixed across
corners as they do on silicon.

| figure | model |
|---|---|
| supply current | tail, both PMOS sources and the five bias branches |
| DC gain | Norton transconductance of each side with the output shorted, times the two cascode output resistances in parallel, gds at the operating point; body effect left out |
| swing gain and nonlinearity | the same gain at Vd = −1 V, the middle and full scale at cap bcs (+1.22 V), at 3.0 V; 1/A quadratic through the three points, integrated over the output, referred out by 1/β of integrate at cap bcs and fitted with a line over nine charges |
| DM phase margin | crossover gm1 β / CL against the folding-node pole gm(cascode) / C(fold), junctions included, in integrate, hold and reset; the least is kept |
| unity-gain frequency | two-pole gain with the open-loop bench's load (cload and Cf in series with csrc on each output) |
| output current | min(I_tail/2, I_branch) against qfs over the 200 ns pulse, plus cload times the output slope |
| hold noise | white and 1/f input noise of pair, sink and source over the hold bandwidth, from the frame rate up, referred out by 1/β (the OTA's part only) |
| area | each row of fingers with its two end dummies takes ((fingers + 2) × (L + 1.37 µm) + 9.9 µm) × 10.53 µm, fitted to the input pair as signoff measures it (706.46 µm² for two rows of 8 + 2 at L 1 µm, 1230.1 µm² for two rows of 24 + 2 at L 0.5 µm) |
| block area | OTA rows plus both Cf as arrays of 10 µm cap_cmim units at an 11.8 µm pitch (52 a side), plus 10 % for SC-CMFB, switches and routing, held under the area row less 5 % |
| W/2 gain | the chosen design with the pair's fingers halved at the same current |

The reset state is taken as unity feedback with only cload and the output junctions as load, which is the
largest β over load that any reset scheme can give. Its Cf connection is fixed when the switches are drawn.

The sizer has no model yet for the CM phase margin, which needs the SC-CMFB divider, and no bench yet for
the DM margin row. The kept design meets the rows the sizer predicts (supply current, output current, block
area, DC gain, DM margin, nonlinearity and the OTA's share of hold noise).

The search goes role by role. Each role (pair, tail, sink, NMOS cascode, PMOS cascode, PMOS source) takes
every L and gm/ID of its list at each pair and branch current, and an option is dropped when it leaves
saturation at a corner or leaves no room for the stack above it. The sink and the source fix the folding node
and the source drop, at the worst corner's saturation voltage plus the headroom margin, rounded up to 50 mV.
The options left are thinned to those that no other beats in area and in each of the role's own figures (gm,
gds, capacitance, node voltage), and spread evenly by area to eight. The product of the survivors is then
searched in order of area. A branch is cut when its area cannot beat the fifth-best design found or leaves no
room under the area row, or when the gain or the DM margin with an ideal PMOS half already misses its row. Each of the five least-area designs that meet
every row is then given its bias devices, its node voltages solved at each corner from the diodes, and
judged again, and the first that still meets every row is kept.

A specification that no design meets stops with exit status 1 and a message that names each row no design met,
with the best value seen.

## Benches

`benches/op.sp` and `benches/openloop.sp` are plain ngspice decks that signoff runs on the cell. Both put the
OTA in a DC-closed loop. A 1 GH inductor from each output to the opposite input closes the DM loop at DC, and a
servo holds the output common mode at vocm by driving `vcmfb` through another 1 GH inductor, with 1 F on
`vcmfb`, so the loop is open above a few mHz. The servo is clamped to the rails and the start point is given,
because an unclamped servo lets the first Newton steps park the gate hundreds of volts away and ngspice then
returns a railed point. The op bench loads each output with cload and its Cf back to the opposite input (hold).
The openloop bench drives the inputs through 1 F in antiphase and loads each output with cload and Cf in
series with csrc. It prints the gain at 10 Hz, the unity-gain frequency and the phase there, which places the
folding-node pole for the comparison below. The phase-margin rows belong to the loop bench of the integrator.
The ibias port sits at the sink diode's gate, which is also where `vcmfb` settles (22 to 25 mV above it), so
the servo starts from v(ibias) and the SC-CMFB can take its reference there.

signoff runs the supply_current and dc_gain rows on the schematic, because the OTA has no layout yet. Both rows
carry `samples = 30`, and signoff runs a sampled row at the 30 tt samples only, never at ss_hot and ff_cold.
`signoff/integrator.toml` therefore adds `supply_current_corners` and `dc_gain_corners`, copies of the two
rows at the same limits without samples, which signoff runs at every corner.

The benches are plain decks for now. The plan makes xschem testbenches the one source of every figure, with a
tested substitution that turns them into these decks, and that comes with the CACE datasheet.
