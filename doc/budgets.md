# Budgets

*ortho-sizer architecture*, section Budgets, gives the sign-off simulations 80 CPU-minutes in all, counted on the extracted
netlist as runs times seconds a run, and splits them into fixed shares. This ledger keeps the share of each
bench, the runs that signoff makes of it, the seconds a run from a timed run, and the CI time that follows on
2 cores. A bench that outgrows its share is shortened, never its rows or their samples.

## Timed runs

`make time-benches` (`benches/checks/time.tcl`) runs each bench once at tt, one run at a time on one core,
first on the schematic netlists and then with every cell that has a layout replaced by its extracted netlist
from `signoff extract`. In this release only `input_pair` is drawn (108 fingers, 936 resistors and 78
capacitors in its RC netlist). The machine's timings spread by up to 45 % between runs of the same deck, so
the table gives the median of four timed sets of this release's netlists (three of `make time-benches`, each
on one core, and one of the same decks two at a time on two cores) and, in brackets, the slowest:

| bench | runs in signoff | schematic (s) | input pair extracted (s) | ratio |
|---|---|---|---|---|
| op | 33 | 1.86 (1.92) | 2.01 (2.06) | 1.08 |
| openloop | 33 | 2.51 (2.53) | 3.37 (3.65) | 1.34 |
| loop | 33 | 17.0 (17.2) | 31.5 (36.4) | 1.86 |
| linearity | 33 | 27.8 (33.6) | 32.3 (37.8) | 1.16 |
| settling, tgate 440 ns | 3 | 8.6 (9.0) | 9.9 (10.7) | 1.16 |
| settling, tgate 20 ns | 3 | 7.7 (9.1) | 9.0 (9.3) | 1.16 |

A sampled row and its `_corners` copy take 33 runs (30 tt samples, tt, ss_hot, ff_cold); rows that read the
same bench share its runs. gate_settling runs at two gates at each corner, 6 runs. The loop bench was timed
with the start point of its operating points (see *Integrator*, section Loop bench) and its sweeps from 10 Hz;
before that start point it took about 22 to 25 s on the schematic, most of it in 12 of its 29 operating points
solved by gmin stepping. Two more timings of `make time-benches` for the loop bench alone, with the sweeps from
100 Hz as committed, gave 17.9 and 21.1 s on the schematic and 31.0 and 32.5 s with the input pair
extracted, inside the spread above.

## Shares

CPU-minutes are runs times the median seconds (the slowest timings in brackets). The projection for every
cell drawn assumes that every MOS device of the integrator, once drawn, adds to a run what a device of the
input pair adds today: the increase of each run times 502/108, the MOS devices of the integrator over those of
the pair. It is a linear projection, not a proven bound: the cost of a larger RC netlist may grow faster than
linearly, and a cell with fewer RC elements a device than the pair costs less. Magic extracts
one device per finger, as the schematic already has, so the projection scales the RC elements and their effect on
the operating points, which is where the loop bench lost its time.

| share | budget (CPU-min) | schematic | input pair extracted | projected, every cell drawn |
|---|---|---|---|---|
| op, openloop, loop | 20 | 11.7 | 20.3 (23.1) | 51.6 |
| linearity | 25 | 15.3 | 17.8 (20.8) | 26.9 |
| noise | 10 | not built | not built | |
| cmrr, psrr, offset | 10 | not built | not built | |
| settling | 5 | 0.8 | 0.9 (1.0) | 1.4 |
| W/2 fault | 5 | not built | not built | |
| held back | 5 | | | |
| all | 80 | 27.8 | 39.0 (44.9) | 79.9 |

With the input pair extracted, op, openloop and loop sit at their share of 20 CPU-minutes (20.3 on the
median timings, 23.1 on the slowest), and the loop bench alone takes 17.3. Linearity and settling stay
inside theirs. Projected with every cell drawn, op, openloop and loop come to 2.6 times their share and
linearity to 1.08 times, so the budget does not close with every cell drawn until the loop bench's operating
points get cheaper on an RC netlist or the drawn cells carry fewer RC elements a device than the input pair,
whose 108 fingers sit in a common-centroid array with long wiring. The OTA's own extraction replaces the
projection (finding T1 of the third review stays open as `unbuilt:review3:T1`).

## CI time on 2 cores

CI runs the serial work (apt, tables, sizing, views, layouts, unit tests, DRC, LVS, extraction) and then
signoff's simulations two at a time. The CI run of 5e1e4ed took 19 minutes on 2 cores, of which about 7.8 were
its 99 runs of op, openloop and loop (15.6 CPU-minutes at the timings above, the loop bench at about 24 s
before its start point), which leaves about 11 minutes of serial work. Projected minutes are those 11 plus half the
CPU-minutes:

| case | serial | simulation | total |
|---|---|---|---|
| this release, schematic benches | 11 | 13.9 | 25 |
| input pair extracted, benches built so far | 11 | 19.5 (22.5) | 31 (34) |
| input pair extracted, every share of the plan spent | 11 | 40 | 51 |
| projected with every cell drawn, benches built so far plus the unbuilt shares | 11 | 52.5 | 64 |

The 60 minutes hold as long as the shares hold; under the projection with every cell drawn they do not,
which is the open part of T1.

## What shortened the benches

- Linearity runs five charges and the zero-charge frame after qfs in CI, from the DC-aided point in reset
  with one warm frame (T1 in *Design review of the integrator plan*, section Third review), and nine charges
  in `make check-integrator`. From uncharged capacitors the common mode needs four frames to come within 1 mV
  (*Integrator*, section Linearity bench), so the DC-aided start saves three frames a run.
- Larger largest steps do not shorten the linearity run: at 20 ns and 40 ns it took the same time as at
  10 ns, because the step control, not the largest step, sets its 420 points a frame (212 in reset, where the
  refresh edges fall, 95 in the gate and 113 in the hold).
- The loop bench starts every operating point from the reset state at tt. On the schematic at tt its 29
  operating points took 1508 Newton iterations against 5280 before, none by gmin stepping (12 before); at
  ss_hot none (12 before) and at ff_cold 8 (29 before). With the input pair extracted, the first point of
  reset with cm1 and cm2 both low still takes about 2,900 iterations and those of reset with cm2 high go
  through gmin stepping; that is the cost the projection above multiplies.
- The loop sweeps start at 100 Hz instead of 10 Hz, a ninth fewer points, with the same margins; the saving,
  about a tenth of the AC part of a run, is smaller than the spread of the timings.
