# Noise, CMRR, PSRR and offset

The held output of the integrator carries the noise of the reset, the integrate phase and the hold. When
the pre-charge switches open, their kT/C and the OTA's noise at that instant stay on Cf; when the track switch
opens, the noise on the virtual ground stays shared with csrc; and in hold the OTA adds its own noise at the
moment the SAR reads Vd. Transient simulation carries no device noise, so the noise bench puts a trnoise
source across the channel of every group of fingers, sized at the operating point of each phase, and reads
Vd at the end of 30 clocked cycles.

## Noise budget by phase

`.noise` of the integrator in each phase, differential output, 1 kHz to 10 GHz, at tt on this release's
netlist (the budget file of the tt run in `tests/cases/noise`). Each figure is the rms output noise of one
group pair, both sides together:

| source | reset (µV) | integrate (µV) | hold (µV) |
|---|---|---|---|
| input pair | 45.7 | 64.0 | 74.0 |
| PMOS sources | 45.3 | 61.0 | 70.2 |
| CMFB sinks | 41.4 | 57.5 | 66.3 |
| bias sinks | 39.3 | 54.6 | 63.0 |
| NMOS cascodes | 30.8 | 31.7 | 34.9 |
| PMOS cascodes | 13.9 | 14.0 | 14.5 |
| input switches | 0.4 | 49.6 | 55.8 |
| track switches | 0.3 | 41.6 | 0.3 |
| feedback switches | 38.4 | 0.4 | 0.4 |
| pre-charge switches | 56.8 | 0.4 | 0.4 |
| the other 36 groups (bias, logic, SC-CMFB switches) | 2.1 | 0.8 | 1.0 |
| all | 115.1 | 139.7 | 152.7 |

The OTA's noise dominates in every phase. Each switch matters only in the phase where it conducts, and there
its share is 10 to 25 % of the output noise power. Flicker noise is 1.1 to 1.8 % of the power in each
phase, counted from 1 kHz, and less above the frame rate, so the trnoise sources carry white noise only.
The CMFB sinks of the two sides are separate fingers, so their noise is differential like that of the bias
sinks.

## The bench

`benches/noise.sp` is written by `ortho-sizer bench noise` from the integrator netlist and committed; `make
views` writes it again into `build/benches`, and signoff compares the two, so a new sizing cannot leave a stale
bench behind. The generator groups the MOS devices by model and nets (498 fingers in 56 groups; the four
dummies of the input pair short their own channel and get none). Every group gets a unit trnoise source of
one-sided density 1 V²/Hz and a B source across its channel that scales it to the group's amplitude. One run:

1. In reset, integrate and hold, with the DC aids of the static benches, an operating point and a `.noise`
   from 1 kHz to 10 GHz. The deck sums the white channel-noise density `sid` of every finger of a group,
   which the PSP model reports at that operating point, and writes each phase's `.noise` contributions for
   the budget. The static case below shows that these densities reproduce `.noise` at the output.
2. A group whose gate swings by more than half the supply between the phases is a switch. Its source takes
   the density of the phase where it conducts and follows its own gate: the amplitude falls linearly with the
   gate drive from the rail to the turn-off level, the source or drain level plus the threshold at that
   operating point. So the kT/C of a switch is sampled when the switch itself opens. A source gated by the
   phase signals rst and trk would stop while the pre-charge switch still conducts for a gate delay, and a
   source that stays on puts 4kT/Ron onto Cf after it opens. Every other group takes the density of the phase
   in force.
3. The static hold case: the integrator in hold with every source on for 3 µs, Vd measured from 50 ns on.
4. One warm cycle and 30 cycles of reset, integrate at zero charge and hold, Vd read 5 ns before the end of
   each hold. `hold_noise_mv` is the standard deviation of the 30 values (N − 1).

`benches/noise_figures.tcl` compares the static case with `.noise`, takes the spread of the cycles, writes the
budget and stops the run on a missing, short or garbled file and on a phase whose `.noise` has more than 1 %
of its power on elements without a source (the Cf units' series resistance, 0.13 % at most).

**Choices.**

| setting | value | reason |
|---|---|---|
| trnoise step | 1 ns | The hold output noise has half its power above 60 MHz and 8 % above 500 MHz. A source that interpolates linearly between points spaced T has a density of sinc⁴(f T) times its set value. At 1 ns that loses 6 to 10 % of the output rms against the whole `.noise` spectrum (`step_loss_pct`), at 2 ns about 15 %. Each point is a breakpoint after which ngspice cuts the step to a tenth, so the cost goes as 1/T. |
| band of the ratio | from the record's length to 500 MHz | `.noise` is taken flat up to the Nyquist frequency of the noise points, the band they carry, and weighted by 1 − sinc²(f T_record) for the mean that the record loses. The expected ratio is then 0.95 to 0.97, and a 2 ns step would read about 0.91, a 4 ns step 0.86. |
| static case | 3 µs | The record holds 400 to 530 independent samples (its length times the output's noise bandwidth), so the ratio is known to ±3 % (1 sigma) and its expected value lies 3.5 sigma above 0.85 at every corner. |
| cycles | 30, reset 100 ns, gate 40 ns, hold 40 ns | 30 values give the spread to ±13 % (1 sigma), and hold noise sits ten times under its limit. A cycle costs about 4.5 s; the frame of the limits (1.94 µs) would cost about 50 s a cycle, 25 minutes a run. The reset is five time constants of the reset loop at tt (20 ns, with the pre-charge switch and the OTA's 1/gm1 in series with Cf), gate and hold over eight of their loops (4.6 ns and 3 ns). |
| warm cycle | 1 | From the DC-aided start the first cycle sits 1.3 mV off the others at tt. |

The cycles leave the SC-CMFB refresh unclocked, since its switches move the common mode only. A 100 ns reset
leaves the held Vd 1.2 mV off the full frame's at tt (−1.00383 V against −1.002654 V), a 150 ns reset 0.03 mV;
that offset is the same in every cycle and does not enter the spread. Plain decks at tt, 60 cycles each, gave
164.6 µV with a 100 ns reset, 149.8 µV with 150 ns and 143.4 µV with 300 ns, each known to ±9 %, with no
correlation between successive cycles (−0.01 to 0.10). `frames@ss_hot` in `make check-integrator` runs the 30
cycles in the frame of the limits with the refresh clocked once, against the short cycles.

ngspice 45 does not seed trnoise: its Gaussian pool is filled at start-up from the process, and neither
`set rndseed`, `setseed` nor `.option seed` reaches it (two runs of a one-source deck with each gave
different sequences). The noise figures therefore move between runs within the spreads above.

## Figures

`signoff sim signoff/integrator.toml noise --corner CORNER` on this release's schematics (the committed output
in `tests/cases/noise`), and in brackets the spec group of `signoff run --only spec` on the same netlists
with the deck before two `save` lines were added, which change no figure:

| corner | static trnoise (µV) | `.noise` in its band (µV) | ratio | sigma of the ratio | step loss (%) | hold noise (mV) |
|---|---|---|---|---|---|---|
| tt | 143.0 | 146.2 | 0.978 (0.961) | 0.032 | 7.7 | 0.136 (0.162) |
| ss_hot | 160.6 | 164.3 | 0.978 (0.991) | 0.034 | 6.3 | 0.178 (0.193) |
| ff_cold | 118.1 | 124.9 | 0.946 (0.927) | 0.029 | 9.7 | 0.123 (0.128) |
| limit | | | 0.85 to 1.15 | | | at most 2.0 |

Every ratio lies within 2.2 sigma of its expected 0.95 to 0.97, and the hold noise sits ten times under its
limit. The hold noise is 0.9 to 1.1 times the `.noise` rms of hold, as expected of a sample read at one
instant: most of it is the OTA's noise at that instant, with the kT/C of the reset and the track on top.

In the frame of the limits (`frames@ss_hot`, 500 ns reset with the refresh clocked, 440 ns gate, 1 µs hold,
30 cycles, about half an hour of one core) the hold noise is 0.170 mV, against 0.178 and 0.193 mV from the short
cycles at ss_hot above, within the ±13 % of 30 cycles.

## Hand checks

**kT/C of the reset.** `make check-integrator` runs `ktc@tt`: the noise bench with the sources of the two
pre-charge switches alone, 60 cycles. When a pre-charge switch opens, the charge on Cf holds the switch's
noise across Cf. The far plate sits on the OTA output, which the OTA holds in unity feedback through about
1/gm1, so only the share R/(R + 1/gm1) of kT/Cf appears across Cf. By hand, with the sizer's resistances of
the two switches, gm1 and Cf = 7.732 pF at tt (sizing of the integrator OTA note), the differential held noise
is 22.5 µV; with the far plate held ideally it would be sqrt(2 kT/Cf) = 32.7 µV. The run gave 23.9 µV
(`tests/cases/noise/ktc_tt.post`), 1.06 times the hand figure and 0.73 times the ideal one.

**The OTA's share against the sizer.** In hold the input pair, PMOS sources and both sink shares give
154 µV of `.noise` at tt (`tests/cases/noise/tt.budget`). The sizer predicts 0.137 mV for the OTA from the same
four devices (*Integrator OTA*); `.noise` gives 1.12 times that. `kt-hand` and `ota-hand` in `tests/noise.test`
hold both within 20 %, which a factor of 2 in power either way (41 % up or 29 % down in rms) breaks.

## CMRR, PSRR and offset

The three benches of the stretch rows each take an operating point and at most two AC points, about 2 s a
run:

| bench | state | figure |
|---|---|---|
| `benches/cmrr.sp` | integrate | differential output per differential input current over differential output per common-mode input current, 1 A each, at 1 MHz |
| `benches/psrr.sp` | hold at zero charge | supply ripple over the differential output it leaves, at 1 MHz |
| `benches/offset.sp` | integrate, output held at Vd = 0 | the differential voltage at the OTA inputs, amp_p less amp_n |

The input of the integrator is a current pair and its gain a transimpedance, so CMRR compares the two input
currents and PSRR is referred to the output, which the SAR converts. The differential transfer of the CMRR
bench is 20.64, 18.81 and 22.88 kΩ at 1 MHz at tt, ss_hot and ff_cold, against 1/(2π f Cf) by hand of 20.58,
18.73 and 22.84 kΩ.

The spec group of `signoff run signoff/integrator.toml --only spec` on this release's schematics, 30 tt samples,
and plain decks of each bench without mismatch at the corners:

| row | 30 tt samples | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| cmrr | 60.07 to 79.22 dB | 72.01 dB | 72.29 dB | 71.64 dB | at least 80 dB |
| psrr | 64.89 to 68.55 dB | 66.92 dB | 67.20 dB | 66.49 dB | at least 60 dB |
| offset_spread | 3 sigma 4.71 mV about a mean of −0.43 mV (−3.44 to 2.47 mV) | 0.00 mV | 0.00 mV | 0.00 mV | 3 sigma at most 5 mV |

For offset_spread signoff prints the mean less and plus 3 sigma, −5.14 and 4.27 mV, and judges the greater,
4.27 mV, against the 5 mV. Without `as_printed` in the offset bench it left the row unmeasured, because the
lower end is negative. The row's own figure, 3 sigma about the mean, is 4.71 mV from the 30 run logs, also
inside 5 mV, but the two readings part once the mean moves: a mean of −3 mV with 3 sigma of 6 mV would fail
the row and still print 3 mV. PSRR and the offset spread meet their rows.

CMRR misses its 80 dB in every sample and at every corner. Without mismatch the pre-charge switches set it:
one NMOS finger holds vg_p and four PMOS fingers in their n-well hold vg_n, so a common-mode input current
divides between Cf and the junctions of each virtual ground in different shares, and the n-well couples vdd
into vg_n alone. A bench copy of each pre-charge switch, held off, on the opposite virtual ground raised CMRR
from 72.0 dB to 192 dB and PSRR from 66.9 dB to 91.5 dB at tt (plain decks of both benches). Balanced
switches would still not meet the row. A common-mode current lands on both Cf, so CMRR is about 1/|ΔCf/Cf|,
and the kit gives each Cf of 51 units a mismatch of about 1.4e-4 (1 sigma, 0.1 % a unit), 2e-4 between the
two. The worst of 30 samples lies near 2.4 sigma, 66 dB, and 80 dB at every sample needs about 15 times the
Cf area, far over the area row. MOS mismatch takes the worst sample of this release down to 60.1 dB.
`signoff/pending` lists the miss as `unbuilt:spec:cmrr`.

## Limits of this release

- Every figure holds on the schematic; no cell of the integrator is drawn.
- The noise bench names the fingers of its netlist, so a layout of the OTA needs its deck written again from
  the extracted netlist, which `benches/checks/time.tcl` already does for the input pair. Its groups then
  follow the pieces of each net (NET__*), and each source lands on the first finger's pieces.
- trnoise carries white noise only; flicker is 1.1 to 1.8 % of the `.noise` power.
- The noise cycles are 180 ns long, not the frame of the corner's treset, tgate and thold.
- The noise bench outgrows its CPU share: 14.5 of 10 CPU-minutes with the input pair extracted (`doc/budgets.md`).
