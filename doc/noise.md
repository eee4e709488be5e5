# Noise, CMRR, PSRR and offset

The held output of the integrator carries the noise of the reset, the integrate phase and the hold. When
the pre-charge switches open, their kT/C and the OTA's noise at that instant stay on Cf. When the track switch
opens, the noise on the virtual ground stays shared with csrc, and in hold the OTA adds its own noise at the
moment the SAR reads Vd. Transient simulation carries no device noise, so the noise bench puts a noise
source across the channel of every group of fingers, sized at the operating point of each phase, and reads
Vd at the end of 30 clocked cycles.

## Noise budget by phase

`.noise` of the integrator in each phase, differential output, 1 kHz to 10 GHz, at tt on this release's
netlist (`tests/cases/noise/tt.budget`, from the tt run of the sign-off deck of 59d4a7c below). Each figure is the rms
output noise of one group pair, both sides together:

| source | reset (µV) | integrate (µV) | hold (µV) |
|---|---|---|---|
| input pair | 51.1 | 68.3 | 82.0 |
| PMOS sources | 50.9 | 65.3 | 78.0 |
| CMFB sinks | 51.2 | 67.6 | 79.5 |
| bias sinks | 43.7 | 57.7 | 68.2 |
| NMOS cascodes | 38.9 | 40.2 | 45.0 |
| PMOS cascodes | 18.2 | 18.4 | 19.3 |
| input switches | 0.6 | 58.0 | 68.5 |
| track switches | 0.4 | 50.6 | 0.4 |
| feedback switches | 45.3 | 0.6 | 0.6 |
| pre-charge switches | 65.2 | 0.5 | 0.5 |
| the other 36 groups (bias, logic, SC-CMFB switches) | 2.5 | 1.0 | 1.3 |
| all groups | 133.7 | 157.2 | 175.7 |

The OTA's noise dominates in every phase. Each switch matters only in the phase where it conducts, and there
its share is 10 to 24 % of the output noise power. Flicker noise is 2.8 to 4.1 % of the power in each phase,
counted from 1 kHz, and less above the frame rate. The CMFB sinks of the two sides are separate fingers, so
their noise is differential like that of the bias sinks.

## The bench

`benches/noise.sp` is written by `ortho-sizer bench noise` from the integrator netlist and committed; `make
views` writes it again into `build/benches`, and signoff compares the two, so a new sizing cannot leave a stale
bench behind. The generator groups the MOS devices by model and nets (419 fingers in 56 groups; the 50 dummies
short their own channel and get none). Every group gets a unit source of one-sided density 1 V²/Hz and a B
source across its channel that scales it to the group's amplitude. One run:

1. In reset, integrate and hold, with the DC aids of the static benches, an operating point and a `.noise`
   from 1 kHz to 10 GHz. The deck sums the white channel-noise density `sid` of every finger of a group,
   which the PSP model reports at that operating point, and writes each phase's `.noise` contributions for
   the budget.
2. A group whose gate swings by more than half the supply between the phases is a switch. Its source takes
   the density of the phase where it conducts and follows its own gate: the amplitude falls linearly with the
   gate drive from the rail to the turn-off level, the source or drain level plus the threshold at that
   operating point. So the kT/C of a switch is sampled when the switch itself opens. A source gated by the
   phase signals rst and trk would stop while the pre-charge switch still conducts for a gate delay, and a
   source that stays on puts 4kT/Ron onto Cf after it opens. Every other group takes the density of the phase
   in force.
3. The `.noise` of the sources themselves, in hold and in reset. Each group has a resistor across its channel
   whose thermal noise is the group's density in that state and a negative twin with `noisy=0`, so the two
   cancel in every analysis and only the first adds noise. Their summed output density is what the sources
   can carry. The resistor takes the circuit's temperature: with `temp=27` on the instance, ngspice 45 gave
   the noise of a resistor at 54 °C, 9 % too much power (a one-resistor scratch deck at .temp 27 and 125).
4. Two static windows with trnoise sources, points 1 ns apart: the integrator in hold for 1.8 µs and in reset
   for 1.6 µs, every source on, Vd measured from 50 ns on.
5. One warm cycle and 30 cycles of reset, integrate at zero charge and hold, with trrandom Gaussian sources
   (type 2) of the same densities, each value held for 4/3 ns. Vd is read 5 ns before the end of each hold,
   and `hold_noise_mv` is the standard deviation of the 30 values (N − 1).

`benches/noise_figures.tcl` compares each static window with `.noise`, takes the spread of the cycles, writes
the budget and stops the run on a missing, short or garbled file and on a phase whose `.noise` has more than
1 % of its power on elements without a source (the Cf units' series resistance, 0.18 % at most).

**The method ratio.** Each window's trnoise rms, taken about its mean, is divided by the rms of its phase's
`.noise` over the whole spectrum, weighted by 1 − sinc²(f T) for the mean that a record of length T loses and
by sinc⁴(f · 1 ns), the transfer of trnoise, which interpolates linearly between its points. The ratio would
read 1 if the sources carried all of `.noise`. They carry the drain channel noise only: the induced gate noise
and its correlation with the drain noise, flicker and the gate, bulk and well resistances are left out. The
`.noise` of step 3 in the same weighted band gives the expected ratio of each window, 0.988 to 0.994 in this
release. `trnoise_to_noise_ratio` is the ratio of the window that lies farther from 1.

We take the worse window, not the ratio over both. Doubling the amplitude of the pre-charge sources, which
carry 24 % of the reset window's power, moves the reset window's ratio by about 31 % and a ratio over both
windows by about 10 %, inside the row's limits. The worse window costs a wider spread, so both windows are
longer than half of the 3 µs that a single window took: at 1.8 µs and 1.6 µs every window's expected ratio
lies at least 3.8 sigma inside both limits at every corner (table below). In a run of the three corners with
1.5 µs windows, on an earlier form of the deck that was not committed, the hold window at ss_hot came to 3.3
sigma from 0.85. Each window holds 340 to 430 independent samples (its length times the
output's noise bandwidth in the weighted band), so its ratio is known to 3.5 to 3.8 % (1 sigma).

The static windows still differ from run to run: ngspice 45 fills the Gaussian pool of trnoise at start-up
from the process, and neither `set rndseed`, `setseed` nor `.option seed` reaches it. trrandom follows the
seed that signoff sets (`.option seed`), so the cycles, and with them `hold_noise_mv`, repeat.

**Choices.**

| setting | value | reason |
|---|---|---|
| trnoise step | 1 ns | The weighting takes the step's loss out of the ratio, and the loss against the whole spectrum is printed apart (`static_*_loss_pct`, 8.6 to 24 %). The 1 ns step keeps the windows' bandwidth, and with it their samples. |
| static windows | hold 1.8 µs, reset 1.6 µs | Both limits at least 3.5 sigma from every window's expected ratio at every corner, with the worse window as the figure. |
| cycle step | 4/3 ns | A value held for T carries sinc²(f T) of its set density. On the tt hold spectrum of 59d4a7c, integrated once in a scratch script that is not committed, trrandom held for 4/3 ns loses 9.9 % of the output rms, trnoise at 1 ns 10.4 %; 1.41 ns would match it exactly, and 4/3 ns is the longest step under it that divides the phases of the cycles, whose edges must lie half a step off the noise points. |
| cycles | 30, reset 100 ns, gate 40 ns, hold 40 ns | 30 values give the spread to ±13 % (1 sigma), and hold noise sits ten times under its limit. The frame of the limits (1.94 µs) would cost about 50 s a cycle. The reset is five time constants of the reset loop at tt, gate and hold over eight of their loops. |
| warm cycle | 1 | From the DC-aided start the first cycle sits 1.3 mV off the others at tt. |

The cycles leave the SC-CMFB refresh unclocked, since its switches move the common mode only. A 100 ns reset
leaves the held Vd 1.2 mV off the full frame's at tt; that offset is the same in every cycle and does not enter
the spread. `frames@ss_hot` in `make check-integrator` runs the 30 cycles in the frame of the limits with the
refresh clocked once, against the short cycles.

## Figures

`signoff sim signoff/integrator.toml noise --schematic` on the schematics and deck of commit 59d4a7c, the
three corners at once (`tests/cases/noise/CORNER.post`). The runs of this section and of the hand checks below
were made on the files of that commit before it was made:

| corner | window | trnoise (µV) | weighted `.noise` (µV) | ratio | sigma | expected | sigma to the nearer limit | hold noise (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | hold | 153.99 | 156.37 | 0.9848 | 0.036 | 0.9934 | 4.0 | 0.15827 |
| tt | reset | 105.44 | 106.24 | 0.9925 | 0.037 | 0.9911 | 3.8 | |
| ss_hot | hold | 176.35 | 178.21 | 0.9896 | 0.038 | 0.9941 | 3.8 | 0.17568 |
| ss_hot | reset | 122.76 | 125.68 | 0.9768 | 0.037 | 0.9932 | 3.9 | |
| ff_cold | hold | 134.11 | 132.03 | 1.0157 | 0.035 | 0.9923 | 4.1 | 0.13636 |
| ff_cold | reset | 82.32 | 85.65 | 0.9612 | 0.036 | 0.9876 | 3.8 | |
| limit | | | | 0.85 to 1.15 | | | | at most 2.0 |

The method ratios are 0.961 to 0.985 (the worse window of each corner) and every window lies within 1 sigma
of its expected value. The hold noise sits eleven times under its limit.

**Repeat runs.** `signoff sim signoff/integrator.toml noise --corner tt --schematic` on the same deck, after
the run above, gave a hold noise of 0.15827 mV again, with ratios of 0.9835 (hold) and 0.9378 (reset), against
0.9848 and 0.9925 above. Two runs of earlier forms of the deck with 1.5 µs windows, whose cycles were the same,
printed 0.15827 mV as well.

**Planted doubling.** `precharge_doubled@tt` in `make check-integrator` applies
`tests/cases/noise/precharge_doubled.patch`, a deliberate test bug, to a copy of the generator: the pre-charge
switches' sources are driven at twice their amplitude while their `.noise` is unchanged. With its windows as
in sign-off and two cycles, it read 1.2428 in the reset window (sigma 0.046) and 0.9922 in hold, so
`trnoise_to_noise_ratio` is 1.2428 and the row fails (`tests/cases/noise/precharge_doubled_tt.post`). The
ratio over both windows would have read 1.078 and passed.

**trnoise cycles.** `trnoise_cycles@tt` runs the deck that `ortho-sizer bench noise --cycles trnoise` writes,
which differs from the sign-off deck only in the cycles' sources (trnoise at the same 4/3 ns). It gave
0.13380 mV against 0.15827 mV for the trrandom cycles at tt, a ratio of 0.845, inside the 18 % (1 sigma) that
two sets of 30 values leave for the ratio (`tests/cases/noise/trnoise_cycles_tt.post`). The check decks carry
`.option seed=1`, as signoff's tt runs do, so their trrandom cycles repeat too.

In the frame of the limits (`frames@ss_hot`, 500 ns reset with the refresh clocked, 440 ns gate, 1 µs hold,
30 cycles, 24.9 minutes of one core) the hold noise is 0.13774 mV, against 0.17568 mV from the short cycles at
ss_hot above, a ratio of 0.78, 1.3 sigma under 1 for two sets of 30 values (`tests/cases/noise/frames_ss_hot.post`).

## Hand checks

**kT/C of the reset.** `ktc@tt` in `make check-integrator` runs the noise bench with the sources of the two
pre-charge switches alone, 60 cycles. When a pre-charge switch opens, the charge on Cf holds the switch's
noise across Cf. The far plate sits on the OTA output, which the OTA holds in unity feedback through about
1/gm1, so only the share R/(R + 1/gm1) of kT/Cf appears across Cf. By hand, with the sizer's resistances of
the two switches, gm1 and Cf = 7.732 pF at tt (sizing of the integrator OTA note), the differential held noise
is 22.5 µV; with the far plate held ideally it would be sqrt(2 kT/Cf) = 32.7 µV. The run gave 19.9 µV
(`tests/cases/noise/ktc_tt.post`), 0.88 of the hand figure. The same check on the tile's extraction, with the
Cf drawn there, is in *Linearity and reset noise of the extracted tile*.

**kT/C of the track switch.** `ktc_track@tt` keeps the sources of the two track switches alone, 60 cycles.
When a track switch opens, csrc keeps the noise that the switch put across it, and the charge that went through
the switch stays on Cf, so each side holds a share of kT csrc/Cf². The virtual ground is not ideal: the
integrator presents about β/(2π fc Cf) there, its input resistance at the crossover fc of the integrate loop.
A source on one side drives the DM and CM loops alike, so the mean of the two applies, and the switch of
resistance R leaves R/(R + R_vg) of kT csrc. With the sizer's figures at tt (R = 1,774 Ω, β = Cf/(Cf + csrc
+ Cin) = 0.868 with Cin = 0.175 pF, fc = 56.2 MHz for DM and 25.6 MHz for CM, so R_vg = 508 Ω and the share
0.777) the differential held noise is sqrt(2 kT csrc · 0.777)/Cf = 10.4 µV by hand, and 11.8 µV with an ideal
virtual ground. The run gave 8.60 µV (`tests/cases/noise/ktc_track_tt.post`), 0.83 of the hand figure, inside
the 20 % of `kt-track-hand`, which a factor of 2 in the held noise breaks; a factor of 2 in power upward
(1.17) would still pass. The hand model takes the virtual ground as resistive. A `.noise` of v(in_p) in
integrate from the track switch alone, in a scratch copy of the deck, gave 0.62 of kT/csrc on csrc, 9.27 µV
held, closer to the run. This source carries under a tenth of the integrate phase's power, as the budget
above shows.

**The weighted band by hand.** The tt hold window's weighted `.noise`, read off its spectrum at the centres of
quarter-decade bands and summed by the midpoint rule, with T = 1.75 µs and a 1 ns step:

| band centre (MHz) | density (nV/√Hz) | width (MHz) | 1 − sinc²(f T) | sinc⁴(f · 1 ns) | power (µV²) |
|---|---|---|---|---|---|
| 0.40 | 18.25 | 0.23 | 0.865 | 1.000 | 67 |
| 0.71 | 15.95 | 0.42 | 0.968 | 1.000 | 102 |
| 1.26 | 14.50 | 0.74 | 0.992 | 1.000 | 154 |
| 2.25 | 13.65 | 1.31 | 1.000 | 1.000 | 244 |
| 4.00 | 13.13 | 2.34 | 1.000 | 1.000 | 403 |
| 7.11 | 12.84 | 4.15 | 0.999 | 1.000 | 684 |
| 12.6 | 12.66 | 7.38 | 1.000 | 0.999 | 1,183 |
| 22.5 | 12.52 | 13.1 | 1.000 | 0.997 | 2,052 |
| 40.0 | 12.32 | 23.3 | 1.000 | 0.990 | 3,507 |
| 71.1 | 11.75 | 41.5 | 1.000 | 0.967 | 5,546 |
| 126 | 10.01 | 73.8 | 1.000 | 0.900 | 6,659 |
| 225 | 6.152 | 131 | 1.000 | 0.713 | 3,542 |
| 400 | 2.845 | 233 | 1.000 | 0.328 | 620 |
| 711 | 1.426 | 415 | 1.000 | 0.015 | 13 |
| 1,265 | 0.890 | 738 | 1.000 | 0.001 | 0.7 |
| 2,250 | 0.584 | 1,313 | 1.000 | 0.000 | 0.04 |

The sum is 24,777 µV², 157.4 µV, against 156.37 µV from the bench, 0.7 % apart. The same table with sinc² in
place of sinc⁴ gives 162.7 µV, and flat up to the 500 MHz Nyquist frequency of the points 168.6 µV. The test
`weighted-band-hand` holds the bench within 2 % of the hand figure, which the sinc² weight (4.1 % off), the
unweighted band (7.8 %) and a factor of 2 in density (41 % or 29 %) each break.

**The OTA's share against the sizer.** In hold the input pair, PMOS sources and both sink shares give
154 µV of `.noise` at tt (`tests/cases/noise/tt.budget`). The sizer predicts 0.137 mV for the OTA from the
same four devices (*Integrator OTA*); `.noise` gives 1.13 times that. `kt-hand`, `kt-track-hand` and
`ota-hand` in `tests/noise.test` hold each within 20 %, which a factor of 2 in power either way (41 % up or
29 % down in rms) breaks.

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

- The noise bench runs on the integrator's schematic, since the integrator has no layout yet. It names the
  fingers of its netlist, so a drawn integrator needs its deck written again from the extracted netlist, which
  `benches/checks/time.tcl` already does for the OTA. Its groups then follow the pieces of each net (NET__*),
  and each source lands on the first finger's pieces.
- The sources carry the drain channel noise only. The induced gate noise and its correlation, flicker (2.8 to
  4.1 % of the `.noise` power) and the gate, bulk and well resistances are left out, which the expected ratio
  of 0.988 to 0.994 measures in the static windows; the hold noise leaves out the same parts.
- The static windows differ from run to run within their 3.5 to 3.8 % (1 sigma), since ngspice 45 does not
  seed trnoise. The hold noise repeats.
- The noise cycles are 180 ns long, not the frame of the corner's treset, tgate and thold, and their trrandom
  values, held for 4/3 ns, lose 9.9 % of the hold output rms at tt.
