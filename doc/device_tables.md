# Device tables

The sizer works by the gm/ID method, so it needs the small-signal figures of sg13_hv_nmos and sg13_hv_pmos
over every bias a device of the integrator can see. `ortho-sizer tables` sweeps one drawn finger of each
device in ngspice at every corner of the locked specification, and at the two ends of the temperature range
that the crossings need and no corner holds, and writes one table per device and table set to `build/tables/`. The tables are rebuilt from source by `make test` and are never committed.

## Sweep

Each table is the sweep of a single finger 2 um wide, drawn as the layout generators draw it: one gate
with its own diffusion, 0.34 um of source and drain beyond the gate (as = ad = 0.68 pm², ps = pd = 4.68 um)
and `pre_layout=0`, which is how Magic's extraction writes every finger (`signoff extract` of the input
pair at commit 8a980cb gave exactly these values). A device of n fingers is therefore n times the table.
The wiring is not in the table, because extraction adds it.

| axis | points |
|---|---|
| L | 0.45 (PMOS 0.40), 0.5, 0.6, 0.8, 1.0, 1.5, 2, 3, 4, 5 um |
| VGS | 0 to 3.3 V in 25 mV steps |
| VDS | 0.01, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.6, 0.8, 1.2, 1.65, 2.5, 2.9, 3.3 V |
| VSB | 0 to 2.0 V in 0.25 V steps |
| table set | the corners of the locked specification: tt at 27 °C, ss at 85 °C (ss_hot), ff at −40 °C (ff_cold); for the crossings also ss at −40 °C (ss_cold) and ff at 85 °C (ff_hot) |

This is the grid of *ortho-sizer architecture* (section Device tables) with four points added. VDS = 0.01 V
gives the on-resistance of a conducting switch, which the lookup would otherwise refuse. VDS = 0.15 V
and 2.9 V and L = 0.5 um close cells in which gds missed 5 % (see *Design review findings*, third table).

A crossing is ss or ff at −40 °C or 85 °C, so the four sets ss_cold, ss_hot, ff_cold and ff_hot cover all
sixteen. Supply and capacitor corner need no table of their own, since VDS and VSB are swept and no device
figure depends on the cap corner. A request for a process and temperature that no set holds (ss at 27 °C,
say) fails and names the sets that are built.

Voltages are magnitudes, so a PMOS table reads like an NMOS one. Models come from `cornerMOShv.lib`. One
deck covers one device, table set and length (100 decks), and each runs in its own folder under
`build/runs/tables/` with a copy of the kit's `.spiceinit` and `set num_threads=1`. `--jobs N` (or
`make JOBS=N`) runs N of them side by side. On one core the whole build of six table sets took 62 s,
sweeps and assembly together, at commit 39c88c6. With the ten tables of the crossings (and the second finger
in the schematic's form added since) it took 96 s on six cores at commit c742a9d.

## What a table holds

Every row is one bias point. Figures are per metre of width where they scale with width.

| column | meaning | unit |
|---|---|---|
| id_w | drain current per width | A/m |
| gm_id | gm/ID | S/A |
| gm_gds | intrinsic gain gm/gds | |
| ft | gm / (2π Cgg) | Hz |
| cgg_w | total gate capacitance per width, overlaps included | F/m |
| cgd_w | gate-drain capacitance per width, overlap included | F/m |
| cdb_w, csb_w | drain and source junction capacitance per width, at the drawn geometry | F/m |
| sid_w | drain thermal noise current density per width | A²/(Hz m) |
| sfl_w | drain flicker noise current density at 1 Hz per width | A²/(Hz m) |

The values come from the operating-point outputs of the kit's PSP model during the DC sweep. The PSP `cgg`
leaves out the overlaps, so the table adds `cgsol`, `cgdol` and the gate-bulk overlap `lp_cgbov`, and the
accuracy test below measures Cgg from the AC gate current, overlaps included. The junctions are `cjd` and
`cjs`, whose bias is the reverse voltage of each junction, so they do not depend on VGS.

Each file starts with a short header (device, corner, process, temperature, finger width, junction
geometry and the column names), and the rows run through VGS fastest, then VSB, VDS and L.

## Lookup

`lib/lookup.tcl` answers, for a device and corner, every figure at one L, VDS and VSB and either a VGS or a
gm/ID. The command line prints the same answer:

```
bin/ortho-sizer lookup sg13_hv_nmos --corner tt --l 1.2 --vgs 1.1 --vds 1.0 --vsb 0.4 --w 7
```

It prints one `name = value unit` line per figure (vgs, id, gm, gds, gm_id, gm_gds, ft, id_w, cgg, cgd,
cdb, csb, sid, sfl), for the width given in um.

Interpolation happens at equal gm/ID, because ID falls exponentially with VSB and with VGS below threshold
while ID/W at a fixed gm/ID hardly moves.

- At each grid node around (L, VDS, VSB) the VGS of the wanted gm/ID is found on the falling branch of
  gm/ID. The branch starts at the first maximum met walking down from VGS = 3.3 V, because below about
  1 fA the PSP model gives gm/ID far above q/kT (up to 2.9e18 S/A in the ff_cold PMOS table of commit
  03e9aaa). Along VGS,
  log ID, log gm/gds and the log noise densities are interpolated linearly, the capacitances and VGS
  itself linearly.
- The nodes are weighted linearly in VSB, with log ID, log gds and log noise.
- Across VDS a monotone cubic (Fritsch and Carlson) runs through four VDS points, two on each side. ID
  goes through it as a value, because below saturation it is close to linear in VDS down to 0. The
  flicker density goes as its square root, because it grows as VDS squared there. gds and the thermal
  density go in log, because they stay finite at VDS = 0 and fall steeply at the knee.
- Across L the same cubic runs in log L, on log ID, log gds and log noise.
- A VGS request is turned into the gm/ID whose interpolated VGS equals it, by bisection.
- gm, gds, Cgg and fT follow from the interpolated gm/ID, ID/W, gds/W and Cgg/W.

In scratch runs, the straight line in log ID and log gm/gds of commit b27e56a read ID 5.3 % and gm 5.8 %
low at VDS = 0.15 V in strong inversion. A cubic across VDS on the plan's grid alone (commit 2029781 with
the peak rule above) still read gds 8 % low at the knee (PMOS, ss_hot, L = 2 um, VDS = 0.15 V) and 18 %
high at VDS = 2.9 V, which the added VDS points mended.

A point off the grid stops the caller with an error that names the axis and its range, and the lookup
never extrapolates. The same holds for a gm/ID that one of the nodes around the point cannot reach, and for
a VGS below the peak of gm/ID, where gm/ID no longer falls with VGS. On a table whose ID/W goes exactly as
1/L at equal gm/ID, log interpolation between L of 1 and 4 um is exact where linear interpolation is 25 %
high (`tests/tables.test`).

## Accuracy

`ortho-sizer accuracy` holds the tables against simulations of their own. For each point of
`tests/cases/table_points.txt` it writes a separate deck with the point's fingers repeated as instances,
biased by ideal sources, and measures:

| figure | measured by | limit |
|---|---|---|
| ID | drain current of the operating point | 5 % |
| gm, Cgg | AC drive on the gate: real drain current and imaginary gate current at 1 kHz | 5 % |
| gds, Cgd | AC drive on the drain: real drain current and imaginary gate current at 1 kHz | 5 % (gds), 10 % (Cgd) |
| Cdb, Csb | AC drive on drain or source of a copy with VGS = 0, imaginary bulk current | 10 % |
| sid, sfl | `.noise` of the drain current from 1 Hz to 10 GHz: the least density, and the 1 Hz density less it | 10 % |
| fT | gm / (2π Cgg) of the simulation | 10 % |

The 5 % limit on ID, gm, gds and Cgg is the plan's. The other figures are held to 10 %, which is enough to
catch a factor of two or an exchanged drain and source (the two junctions differ by 35 % at `nmos_ss`).
The copy with its gate at the source has no channel, so the bulk current under a drain or source drive
flows through the junction alone. The least density of the drain noise lies between the flicker corner and
the rise that gate resistance gives above fT, so no fixed frequency has to suit every point.

The ten points lie mid-cell in L (geometric middle), VGS, VDS and VSB, at unequal sizes, one for each
device and table set:

| point | device | corner | L (um) | fingers | VGS (V) | VDS (V) | VSB (V) |
|---|---|---|---|---|---|---|---|
| nmos_tt | sg13_hv_nmos | tt | 1.225 | 3 | 0.8375 | 1.0 | 0.375 |
| nmos_ss | sg13_hv_nmos | ss_hot | 0.695 | 1 | 0.7375 | 2.075 | 0.125 |
| nmos_ff | sg13_hv_nmos | ff_cold | 3.465 | 7 | 1.1125 | 0.275 | 1.625 |
| pmos_tt | sg13_hv_pmos | tt | 2.45 | 5 | 1.0375 | 0.7 | 0.625 |
| pmos_ss | sg13_hv_pmos | ss_hot | 0.895 | 2 | 0.7625 | 1.425 | 0.125 |
| pmos_ff | sg13_hv_pmos | ff_cold | 4.47 | 4 | 1.2375 | 0.35 | 1.125 |
| nmos_ss_cold | sg13_hv_nmos | ss_cold | 1.73 | 2 | 0.9125 | 0.5 | 0.375 |
| nmos_ff_hot | sg13_hv_nmos | ff_hot | 0.548 | 4 | 0.7875 | 1.425 | 0.875 |
| pmos_ss_cold | sg13_hv_pmos | ss_cold | 0.693 | 3 | 1.0875 | 1.0 | 0.375 |
| pmos_ff_hot | sg13_hv_pmos | ff_hot | 2.449 | 6 | 0.9625 | 0.275 | 1.375 |

The largest errors of `bin/ortho-sizer accuracy` at commit 39c88c6, table against simulation:

| figure | largest error | at |
|---|---|---|
| ID | +2.14 % | pmos_ss |
| gm | +1.34 % | pmos_ss |
| gds | +2.29 % | nmos_ss |
| Cgg | +0.31 % | pmos_ff |
| Cgd | +0.80 % | nmos_ff |
| Cdb | −2.75 % | nmos_ss |
| Csb | +1.81 % | nmos_tt |
| fT | +1.14 % | pmos_ss |
| sid | +1.31 % | pmos_ss |
| sfl | +3.19 % | pmos_ss |

Every figure is within its limit. gds reads high at every point, by 0.3 % to 2.3 %.

The four points of the crossings' table sets were added with them. Their worst figures in a run of
`bin/ortho-sizer accuracy` at commit c742a9d: Csb +1.72 % at nmos_ss_cold, Cdb −3.03 % at nmos_ff_hot,
ID +0.79 % at pmos_ss_cold and gds +1.14 % at pmos_ff_hot.

Eight more points lie where the amplifier's devices seldom sit but switches and the output stack can: below
saturation, at its knee and edge, at the top of VDS and at the shortest lengths
(`tests/cases/table_points_edges.txt`). They are mid-cell in the grid above.

| point | device | corner | L (um) | fingers | VGS (V) | VDS (V) | VSB (V) |
|---|---|---|---|---|---|---|---|
| nmos_triode | sg13_hv_nmos | tt | 1.225 | 2 | 1.2125 | 0.125 | 0.125 |
| pmos_triode | sg13_hv_pmos | tt | 1.225 | 2 | 1.3125 | 0.175 | 0.125 |
| nmos_switch | sg13_hv_nmos | ss_hot | 0.475 | 2 | 1.6375 | 0.055 | 1.625 |
| pmos_switch | sg13_hv_pmos | ss_hot | 0.445 | 2 | 1.6375 | 0.055 | 1.375 |
| nmos_edge | sg13_hv_nmos | ss_hot | 0.55 | 2 | 1.4125 | 0.35 | 0.125 |
| pmos_knee | sg13_hv_pmos | ss_hot | 2.45 | 1 | 0.9375 | 0.125 | 0.625 |
| pmos_top | sg13_hv_pmos | ss_hot | 2.45 | 1 | 0.9875 | 3.1 | 0.125 |
| pmos_short | sg13_hv_pmos | tt | 0.445 | 1 | 1.6625 | 0.225 | 1.375 |

Their largest errors in the same commit are +1.04 % in ID (pmos_top), +2.63 % in gds (pmos_top),
+2.85 % in Cgd (pmos_knee) and +2.72 % in Csb (nmos_edge), and every figure is within its limit.

`make test` runs all fourteen points as `tests/accuracy.test`, one test per point, so that a point that
misses can be listed by name. `make check-tables` runs the six mid-cell points and prints the full report.

The fault `tables_swap` in `signoff/integrator.toml` patches the table writer so that each device's table
is filled from the other device's sweeps. `signoff run` builds the tables with the patch and must see the
accuracy comparison fail. In the `signoff run` of commit 03e9aaa it failed with 48 of 60 figures over their
limits.

## Limits of the tables

- VDS starts at 0.01 V. The lookup refuses a lower VDS, and the 10 mV row stands in for a switch at rest.
- A VGS below the peak of gm/ID is refused, because gm/ID no longer falls with VGS there. Deep weak
  inversion is reached by gm/ID instead, up to the peak.
- ID is the channel current. The drain junction's reverse current is not in the table, and it can outweigh
  a channel current of picoamperes. In one scratch run at commit b27e56a, a PMOS at ss_hot with
  L = 4.47 um, VGS = 0.79 V, VDS = 2.9 V and VSB = 1.875 V drew 1.5 pA at its drain against 0.16 pA in
  the table.

## Plots

The plots show the tt tables at VDS = 1.2 V and VSB = 0, above the peak of gm/ID. They are made by
`doc/plot_tables.py build/tables doc`, which needs matplotlib, from the tables of commit b27e56a. The
plotted sweeps are the same in the tables of the grid above.

![gm/ID against ID/W](tables_gm_id.png)

![intrinsic gain](tables_gain.png)

![transit frequency](tables_ft.png)

## Unit-test fixture

`tests/cases/tables/sg13_hv_nmos_tt.tab` is a corner of the tt NMOS table (L of 1 and 1.5 um, VDS of 0.8
and 1.2 V, VSB of 0 and 0.25 V, VGS from 0.5 to 1.5 V) for the lookup tests. It is cut from
`build/tables/sg13_hv_nmos_tt.tab` by `tclsh tests/cases/table_fixture.tcl`, run from the project root,
and says so in its first line.
