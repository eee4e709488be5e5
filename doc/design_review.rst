Design review findings
======================

The switched integrator of the PMT read-out channel is sized, drawn and signed off as set out in
*ortho-sizer architecture*. Two reviews of that plan found cases in which it would fail as written. The
first table keeps the twelve findings of *Design review of the integrator plan* (section Findings), and the
second keeps the five cases of *Cases from a second review of the plan*. The third keeps the four findings
of a review of the changed device-table plan, *Device tables*, the fourth the five of a review of the
OTA sizing plan, *Integrator OTA*, the fifth the two of a review of the integrator's parts, *Integrator*,
the sixth the five findings of *Design review of the integrator plan*, section Third review, the seventh
the four of a review of the noise bench and the stretch benches, and the eighth the four findings of *Design
review of the integrator plan*, section Fourth review.

Each finding gets a test or a run once the part it concerns is built. Until then its row stays on the
pending list under the key given in the last column, and CI prints it there.

Design review of the integrator plan
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 8 32 32 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1, SC-CMFB and virtual grounds without a DC point
     - high
     - With the switches frozen, a 1 µA branch imbalance over about 2 MΩ on the CMFB control node moves the
       output common mode by 2 V, and the static benches rail or stop on a singular matrix.
     - DC and small-signal benches give these nets a DC path that is open at AC and agrees with a long
       clocked transient within a few mV. Transient benches clock the SC-CMFB before the first measured
       frame, and one run counts the frames to settle from uncharged capacitors.
     - op, openloop and loop hold the CMFB gates at the refresh's steady state and the virtual grounds at
       vocm through 1 TH inductors (*Integrator*, section Loop bench). ``make check-integrator`` compares the
       DC point with the twelfth frame of a clocked run from uncharged capacitors, which settles within 1 mV
       from the third frame: Vd, vcmfb and the virtual grounds agree within 3 mV, the output common mode
       differs by 24 mV. That part stays pending as ``unbuilt:review:R1``.
   * - R2, gain predicted at the swing ends but measured at mid-swing
     - high
     - The sizer held 66 dB with gds read at vocm ± 1 V while openloop measured 4 to 14 dB higher at the
       operating point, which breaks the factor-1.5 agreement and over-sizes the output stack.
     - dc_gain is predicted and measured at the operating point, and the nonlinearity row sets a separate
       gain floor at the swing ends, taken at cap bcs and 3.0 V.
     - The sizer predicts the gain at the operating point and ``openloop`` measures it there. They agree
       within 1.37 times at every corner in ``predicted-simulated`` of ``tests/ota.test``, and the swing-end
       floor is the nonlinearity figure of ``hand-nonlinearity`` in ``tests/sizer.test``.
   * - R3, W/2 fault not caught
     - high
     - W/2 raises a hold noise of 0.15 to 0.2 mV at most 1.4 times against a 2 mV limit, and the mid-swing
       gain sits far above the 1 to 3 dB that the cut removes.
     - The fault has one entry, on spec:dc_gain, and the sizer predicts the W/2 gain at each corner. A
       predicted escape is still written and listed as a miss, with the design left as sized.
     - The sizer predicts the W/2 gain at each corner (``sized-half`` in ``tests/sizer.test``). It predicts
       67.3 to 67.5 dB for the sizing of *Integrator OTA*, an escape at the 66 dB limit. The fault
       ``input_pair_w_half`` on dc_gain_corners halves the pair in the sizing of a copy, draws its schematic
       and layout again and extracts its tile. It read 66.94 to 67.08 dB at the corners in the signoff run of
       b4af342 (*Integrator*, section W/2 fault), an escape listed as ``integrator:faults:input_pair_w_half``.
   * - R4, phase margins taken only in integrate
     - high
     - In hold and reset csrc sits on the dump node, β rises from 0.86 to 0.96 or 1.0 and the load falls from
       2.3 to 1.5 pF. A DM margin of 55° in integrate becomes about 39° to 44° in hold, and the CM margin
       falls from 50° to about 38° to 41°.
     - The loop bench breaks both loops in reset, integrate and hold and reports the least margins. The sizer
       sizes the margins in the state with the largest β over load.
     - ``benches/loop.sp`` with Tian's probe pair at the OTA outputs in seven states of reset, integrate and
       hold; hold is the worst for both loops. The ``diff_phase_margin`` and ``cm_phase_margin`` rows and their
       corner copies pass on the schematic; ``tests/margin.test`` holds the margin extraction.
   * - R5, table interpolation and grid
     - high
     - Linear interpolation of ID is 50 % high at VSB 0.25 V and 15 S/A, and 6.6 % off between L of 3 and
       5 µm at 20 S/A. The NMOS switch near VSB 1.65 V lies outside a 0 to 1.0 V grid.
     - The grid spans VSB 0 to 2.0 V in 0.25 V steps, adds VDS 0.1, 0.25 and 0.3 V and L of 4 µm, and lookup
       interpolates log ID at equal gm/ID. A lookup off the grid stops with an error, and the accuracy points
       lie mid-cell.
     - ``tests/tables.test`` (``lookup-log-length``, ``lookup-log-current-vsb``, ``lookup-off-*``) and the
       six mid-cell points of ``tests/accuracy.test``, whose worst error is 3.2 % (sfl) and 2.3 % among ID,
       gm, gds and Cgg in the run named in *Device tables*. The ``tables_swap`` fault is caught by the same comparison.
   * - R6, junction capacitance missing from the tables
     - medium
     - Junctions are about 27 % of the folding-node capacitance, so the non-dominant pole is predicted about
       1.37 times high and a predicted 55° becomes about 46°.
     - The tables store Cdb/W and Csb/W at the as, ad, ps and pd that the layout generator draws, and the
       predicted pole is compared once with simulation.
     - Cdb/W and Csb/W are in the tables, and ``tests/accuracy.test`` holds them within 10 % of the bulk
       current of the device biased off (worst 2.8 %). The predicted folding-node pole is compared with
       the pole that the openloop phase at unity gain places, within 1.5 times at every corner, in
       ``predicted-simulated`` of ``tests/ota.test`` (0.93 to 0.96 times in the run named in *Integrator
       OTA*).
   * - R7, swing ends without cap corner and low supply
     - medium
     - At cap bcs Cf is 6.975 pF, and a zero-differential reset moves each output 1.11 V. That leaves 0.27 V
       per stacked device at 3.3 V, and at 3.0 V the lower device leaves saturation and nonlinearity exceeds
       5 mV.
     - The reset pre-charges Cf so that full scale spans −1 V to +1 V differential, and the sizer takes its
       swing ends from the drawn scheme at cap bcs and 3.0 V with vocm at vdd/2.
     - The sizer takes the gain at Vd = −1 V, the middle and full scale with Cf at cap bcs and vdd at 3.0 V,
       and every cascode must stay in saturation there (``hand-nonlinearity``, ``sized-rows`` in
       ``tests/sizer.test``). openloop held at those points at 3.0 V agrees within 1.25 to 1.36 times at
       every corner (``predicted-simulated`` in ``tests/ota.test``).
   * - R8, trnoise sources blind to switch state
     - medium
     - Sized in static hold, the reset and track switches are off and their kT/C is lost. A fixed source sized
       with the switch on keeps injecting 4kT/Ron and puts about 0.5 mV per side onto Cf.
     - The trnoise source of a switch is gated by the switch phase and sized in the conducting phase, and the
       sampled reset noise is compared once with the kT/C estimate.
     - ``benches/noise.sp`` sizes every source at the operating point of each phase and gates each switch's
       source by its own gate drive down to its turn-off level (*Noise, CMRR, PSRR and offset*). ``ktc@tt``
       in ``make check-integrator`` runs the pre-charge switches' sources alone, and ``kt-hand`` in
       ``tests/noise.test`` holds its held noise within 20 % of kT/Cf times R/(R + 1/gm1) by hand.
   * - R9, noise bench and CI ledger not closed
     - high
     - At about 12 s per 2 µs transient of a 30-device block with trnoise, 200 cycles cost about 30 minutes a
       run and the sign-off about 225 CPU-minutes. The ledger also left out stretch samples and fault runs.
     - Thirty cycles decide hold_noise and the ±15 % method check runs on a short static case. Each bench is
       budgeted from a timed run on the extracted netlist, and the budget ledger counts all runs of signoff.
     - ``doc/budgets.md`` counts every run that signoff makes of every bench, each from a timed run on the
       schematic and with the input pair extracted. The noise bench runs 30 cycles and a 3 µs static case
       (ratio known to ±3 %); its cycles are 180 ns instead of the 1.94 µs frame, because trnoise points
       force steps of about 0.25 ns. It still outgrows its share, which stays open under T1.
   * - R10, exhaustive sizing search
     - high
     - Seven roles with 32 choices each give 3.4e10 candidates, about 400 days at 1 ms a candidate.
     - Roles are pruned one by one on headroom and on the rows each decides alone, and the product of the
       survivors is searched and refined locally. The sizer prints its candidate count and a test bounds it.
     - ``sized-count`` in ``tests/sizer.test`` holds the role options at most 4,000 and the joint candidates at
       most 2,500. The run named in *Integrator OTA* evaluated 3,087 and 245.
   * - R11, output current unchecked
     - medium
     - At 1 mA the output sinks about 225 µA per side after bias branches, while a full-scale charge in 20 ns
       needs about 460 µA, and any full-scale pulse shorter than about 41 ns slews.
     - The sizer checks min(I_tail/2, I_branch) against peak input current plus load C dV/dt, and linearity
       uses a 200 ns rectangular pulse in the 440 ns gate. The 20 ns settling case is expected out of reach
       and stays printed.
     - ``output-current-*`` in ``tests/sizer.test`` pass 0.1 % inside and fail 0.1 % past the need of
       54.69 µA a side, with the smaller of tail/2 and branch taken in both orders.
   * - R12, MIM area and dummy overhead
     - medium
     - The Cf of sixteen channels nearly fills the recommended MIM area per chip. Full dummy units around the
       Cf array would take 21,000 to 27,000 µm² at about 1.8 µm between bottom plates.
     - The plan states the limit, the SC-CMFB and SAR capacitors are kept small, and the Cf array has dummy
       strips at its edges.
     - The ``cf_array`` layout: a shorted strip of 1.14 µm of MIM along each side, at 12,568 µm² for both Cf
       (*Integrator*, section Layout of the parts); the layout rule check fails a missing strip
       (``rules-array-no-strip-*`` in ``tests/check_rules.test``), and the fault ``cf_array_no_dummy_strips``
       must be caught in ``signoff run``.

Cases from a second review of the plan
--------------------------------------

Each case holds for the plan as written. Sections Channel and signal path, Specification, Benches and SAR
neighbour of *ortho-sizer architecture* are the ones concerned.

.. list-table::
   :header-rows: 1
   :widths: 14 8 32 32 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1, residue of the previous event after reset
     - high
     - With a 500 ns reset and a 14 kΩ reset switch on Cf of 7.75 pF, tau is 109 ns and 1 % of the last event
       remains. A zero-charge event after full scale then reads about 20 mV (2.6 LSB) wrong, which nine rising
       charges in linearity cannot show.
     - One reset time is fixed for the sizer, the benches and the port description, and the reset path is
       sized to settle within it at each corner. Linearity adds a zero-charge frame straight after a qfs frame
       and counts it in nonlinearity_pct.
     - The sizer sizes the pre-charge switches for a full-scale residue under 50 µV after treset at every
       corner and prints it (4.1 µV at ss_hot, ``residue-hand`` in ``tests/integrator.test``). The linearity
       bench that signoff runs at every corner and tt sample has the zero-charge frame after qfs and counts it
       in nonlinearity_pct (0.0033 % at worst against 0.25 %). ``fullscale@CORNER`` of ``make
       check-integrator`` (1 ns steps) reads that frame within 2 µV of the one before at tt, ss_hot and
       ff_cold, against 0.06, 4.1 and 0.0001 µV predicted (*Integrator*, section Linearity bench).
   * - 2, reset defined two ways
     - medium
     - The phase table shorts Cf with Vd at 0, while the full-scale text pre-charges Cf so that each output
       starts 0.5 V from vocm. The sign of Vd is open and the ports offer only vocm and ibias as references
       for the pre-charge levels.
     - The phase table states the pre-charge, the integrator gains two reset reference ports, and Vd is
       −1 V at zero charge and +1 V at qfs. Linearity checks the value and sign of Vd at zero charge.
     - The phase table of *Integrator* states the pre-charge, and the ports vrst_p and vrst_n feed it. The
       zero_level row holds the value and sign of Vd at zero charge in signoff: −1.0032 to −1.0023 V at the
       corners and −1.0079 to −0.9953 V over the 30 tt samples, within −1.05 to −0.95 V.
   * - 3, crossings run on the op bench alone
     - high
     - The op bench prints only supply current, so a crossing cannot show a cap corner or a failure at the
       swing ends. The crossing ss at −40 °C and 3.0 V is missing.
     - At each crossing the openloop, loop and linearity benches run beside op against the binding limits,
       and ss at −40 °C and 3.0 V with cap bcs joins the crossings.
     - Built: ``make crossings`` runs the four benches at all sixteen crossings on the schematic, and
       *Crossings* holds the run (every row met). ``tests/crossings.test`` checks the list, the worst pick
       and the judging.
   * - 4, SAR range clips at cap bcs
     - high
     - At ff_cold with cap bcs the gain is 287 mV/pC and qfs moves the output 2.22 V, while 256 codes of
       7.8 mV span 2.0 V. The top tenth of the charge range is lost to clipping.
     - The SAR span covers the output at qfs for the largest allowed gain of 297 mV/pC, which is 2.3 V with an
       LSB of 9 mV, placed from the zero-charge level. A run checks the code at qfs with cap bcs.
     - Not built yet, ``unbuilt:review2:sar_span``.
   * - 5, CM margin taken in the easier SC-CMFB phase
     - high
     - The plan does not say which of cm1 and cm2 is high while the loop bench is frozen. The divider is 0.33
       with the refresh capacitors disconnected and 0.5 with them connected, so the CM loop gain is 1.5 times
       higher and a 55° margin falls to about 47°, under the 50° limit.
     - The phase table gives the cm1 and cm2 levels and their edge order in each phase. The loop bench
       reports the least CM and DM margins over all cm1 and cm2 states in reset, integrate and hold.
     - The phase table gives cm1 high in integrate and hold and the clocked order in reset. The loop bench
       takes the least margin over reset with cm1 high, both low and cm2 high, integrate and hold. The cm2
       state moves the CM margin by 2° only, because the refresh capacitor adds load with its gain.

The severities of these five cases are our own judgement from their numbers, high where a binding row or the
usable SAR range would be lost without any figure failing.

Review of the device-table plan
-------------------------------

The tables grew past the plan, with points added to the grid and a cubic lookup, so the changed plan was
read once more against the specification. The review worked the cases at ss_hot and ff_cold in scratch
ngspice runs of single fingers and rebuilt the lookup from its description. The figures in the second
column are that review's, and each row names the test that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 14 8 32 32 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1, no switch on-resistance
     - high
     - The VDS axis started at 0.1 V, where gds of an NMOS of L = 0.45 um at ss_hot, VSB = 1.65 V and
       VGS = 1.65 V is 20 % under its value at 1 mV (34 % for PMOS). The lookup refused anything lower, so
       the reset RC, which sets the residue that zero_level and nonlinearity count, had no figure.
     - VDS = 0.01 V is added to the grid, and ID goes through the cubic across VDS as a value, so it runs
       down to 0 correctly.
     - ``accuracy-nmos_switch`` and ``accuracy-pmos_switch`` at VDS = 0.055 V, ss_hot.
   * - T2, gds low at the knee
     - high
     - A PMOS at ss_hot, L = 2 um, VSB = 0.5 V, gm/ID = 12 S/A and VDS = 0.15 V read gds 19 % low, the
       optimistic side, and could overstate the gain at the swing ends by up to 1.9 dB. No check point
       lay there.
     - VDS = 0.15 V is added, and gds goes in log through the cubic across VDS.
     - ``accuracy-pmos_knee``, ``accuracy-nmos_triode`` and ``accuracy-pmos_triode``.
   * - T3, cells that no check point visits
     - medium
     - gds read 11.7 % high at VDS = 2.9 V (PMOS, ss_hot, L = 2 um, gm/ID = 5 S/A) and 7.3 % high at a PMOS
       L of 0.49 um, on the pessimistic side.
     - VDS = 2.9 V and L = 0.5 um are added, and the lookup runs a cubic across log L.
     - ``accuracy-pmos_top`` at VDS = 3.1 V and ``accuracy-pmos_short`` at L = 0.445 um.
   * - T4, gm/ID spikes at the foot of the PMOS sweeps
     - medium
     - Below about 1 fA the PSP model gives gm/ID far above q/kT in many ff_cold PMOS nodes. Taken as the
       peak, such a spike makes the falling branch of gm/ID start at VGS = 0.
     - The peak is the first maximum met walking down from the top of the sweep.
     - ``lookup-spike`` in ``tests/tables.test``.

Review of the OTA sizing plan
-----------------------------

The sizer adds design choices to the plan (the bias scheme, the reset state of the margin check, the area
model, the benches' DC aids), so the changed plan in *Integrator OTA* was read against the specification. The
review rebuilt the OTA in ngspice from the sizer's output and worked tt, ss_hot, ff_cold and the crossings at
3.0 V and 3.6 V. It found no failing binding row; the faults below concern what was checked and how.

.. list-table::
   :header-rows: 1
   :widths: 14 8 32 32 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1, corners of the sampled rows
     - high
     - signoff runs a row with ``samples = 30`` at the 30 tt samples only, so supply_current and dc_gain were
       never judged at ss_hot or ff_cold, while a note claimed that our own comparison stood in for them.
     - The configuration adds ``supply_current_corners`` and ``dc_gain_corners``, copies of the two rows at the
       same limits without samples, which signoff runs at every corner. The comparison no longer checks limits.
     - The spec items of ``signoff run``; a scratch configuration showed a sampled row at the tt samples only
       and its unsampled copy at all three corners.
   * - O2, benches outside xschem
     - medium
     - op and openloop are hand-written decks in ``benches/``, while the plan makes each xschem testbench the
       one source of its figures, netlisted and substituted by tested code.
     - None yet. The issue that built the OTA asks for plain decks; the testbenches and the substitution come
       with the CACE datasheet.
     - ``unbuilt:tool:cace_datasheet``.
   * - O3, margins without their bench
     - medium
     - openloop printed an open-loop phase margin of 78.6° at tt, while the worst loop state (reset, unity
       feedback) gives 71.0°. The sizer has no CM margin model, yet the note said the design met every row.
     - openloop prints only the phase at unity gain, for the pole comparison. The note says the sizer checks
       the rows it predicts. The loop bench and the CMFB model come with the SC-CMFB.
     - The loop bench and the sizer's loop model of *Integrator*; both margin rows pass on the schematic.
   * - O4, area judged on the OTA alone
     - medium
     - The area figure counted OTA rows only, while the row covers the block. With Cf at about 14,500 µm², a
       19,200 µm² OTA left 6,300 µm² for everything else. The row formula read 7.7 % off its own drawn
       reference.
     - The sizer adds both Cf arrays and a 10 % share for SC-CMFB, switches and routing, and holds that block
       estimate under the area row less 5 %. A design with its bias drawn takes the OTA layout generator's
       floorplan, which equals the drawn outline.
     - ``hand-row-area``, ``hand-cf-area`` and ``sized-rows`` in ``tests/sizer.test``;
       ``layout-estimate-gds`` in ``tests/ota_layout.test`` holds the floorplan within 1 % of the drawn OTA.
   * - O5, no reference for the SC-CMFB
     - low
     - vcmfb settles 22 to 25 mV above the sink diode's gate in every corner, from 0.76 V to 0.92 V over the
       crossings, so a fixed reference would move the output common mode by up to 80 mV.
     - None needed. The ibias port is the sink diode's gate, so the SC-CMFB can take its reference there, as
       the benches' servo does.
     - ``sc_cmfb`` takes the ibias level on its refresh capacitors in cm1 (``xschem/sc_cmfb.sch``).

The review's other figures, for the record: supply current 340 to 358 µA over the crossings, swing gain
within 3 dB across the output range, an output current of 60 µA against 44.3 µA needed, a 3σ offset of
4.65 mV over 30 seeds against the 5 mV stretch limit, and a W/2 gain of 70.6 to 70.9 dB in simulation, an
escape that ``integrator:faults:input_pair_w_half`` now lists for the present sizing.

Review of the integrator plan
-----------------------------

The parts around the OTA add design choices to the plan: the reset scheme with its phase logic, the cm1 and cm2
levels, the switch and SC-CMFB sizing, the loop model and the loop bench with its DC aids. One reviewer who
had only the locked limits, *ortho-sizer architecture* and the changed plan (*Integrator OTA* and a draft of
*Integrator*) worked cases on the netlist of that draft, at the corners and at sixteen crossings, and
reported two faults. That draft had a sensing divider of 0.15, three fingers on each pre-charge switch and the
refresh running to 50 ns before the end of reset.

.. list-table::
   :header-rows: 1
   :widths: 14 8 32 32 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - I1, output common mode still moving as the pre-charge opens
     - medium
     - The CM loop crosses over at 1.5 to 1.9 MHz in reset, so the output common mode is still settling when
       rst falls. Its current through Cf meets 373 Ω on one side and 1458 Ω on the other, and a full-scale
       frame left 0.6 to 1.3 mV (1.5 mV at ss, 85 °C, 3.0 V) in the next zero-charge frame, against a predicted
       residue of microvolts. Equal resistances gave 0.0 mV, and ending the refresh a cycle earlier 0.3 mV.
     - The PMOS pre-charge switch takes the fingers that match the NMOS one (1 and 4 fingers, within 8 % at
       every corner), the refresh ends 150 ns before rst falls, and the divider is 0.5, which speeds up the
       CM loop in reset. The residue model still leaves the term out, which *Integrator* states.
     - ``fullscale.sp`` of ``make check-integrator``: 2 µV or less at tt, ss_hot and ff_cold; ``matched-fingers``
       and ``mismatch-*`` in ``tests/integrator.test``.
   * - I2, DC aids away from the clocked common mode
     - low
     - The servo holds each sensing capacitor at vocm − v(ibias), 0.832 V at tt, while the clocked circuit
       settles at 0.926 V in hold because of the refresh switches' charge. The output common mode of the static
       benches is 80 to 115 mV under the clocked one at the corners. The margins move by less than 0.1°, the
       hold_full gain by 0.3 dB.
     - The divider is raised from 0.15 to 0.5, which takes the difference to 24 mV at tt. No aid is set from a
       clocked run, because the samples and corners of signoff would each need their own.
     - ``clocked.sp`` and ``hold_point.sp`` of ``make check-integrator``; the rest stays pending as
       ``unbuilt:review:R1``.

The reviewer found no fault in: the slewing and settling of the reset at the corners and at 3.0 V, the zero
level (−1.0082 to −1.0092 V at the corners on that draft; a 5 mV input offset moves it by 10.6 mV), the charge
gain at the cap corners, the break-before-make gap of the reset phases (0.75 ns at ff, −40 °C, 3.6 V, and up to
2.0 ns at ss, 85 °C, 3.0 V), the convergence of the SC-CMFB from uncharged capacitors, the choice of hold as the
worst DM state (65.4° or more at all sixteen crossings), the probe placement and the list of states. Mismatch,
noise, cmrr, psrr and layout parasitics were not checked.

Third review of the plan
------------------------

The findings of *Design review of the integrator plan*, section Third review, on the budgets, the shield under
the Cf array, the sizer's sweep, the margins and the CACE datasheet.

.. list-table::
   :header-rows: 1
   :widths: 14 8 32 32 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1, CI past 60 minutes with linearity, noise and extraction
     - high
     - Ten frames of 1.94 µs at about 12 s a frame make 33 linearity runs cost about 64 CPU-minutes and 30
       noise cycles about 6 minutes a corner, so the schematic alone needs 81 to 100 CPU-minutes against 80,
       before the stretch rows, settling, the W/2 fault and extraction, which keeps one device per finger.
     - Each bench gets a fixed share in a ledger before it is built; linearity runs five charges and the zero
       frame from a settled state in CI and nine in the datasheet; wider fingers; a nodeset for the loop
       bench's operating points. Rows and samples are never cut.
     - ``doc/budgets.md`` keeps the shares and the timed runs (``make time-benches``). Linearity runs six
       frames from the DC-aided point with one warm frame (28 s a run); the loop bench's start point removes
       gmin stepping at tt and ss_hot. With the input pair extracted the built benches take 34 CPU-minutes,
       each inside its share, and CI is projected at 23 minutes on 2 cores (21.0 measured on the schematic); a linear projection with every
       cell drawn puts op, openloop and loop at 1.2 times their share and linearity at 1.08 times, and CI at
       45 minutes with every other share spent at its budget. With the OTA drawn and extracted the benches
       run three to four times as long as on the schematic, 131.7 CPU-minutes against 70, and fingers 4 µm
       wide halve that for the loop, op, openloop and linearity (*Budgets*, section The drawn OTA). The tile
       is signed off with its wiring capacitance as well: with the wires' resistance one linearity run took
       158 s and one openloop run 26 s at tt, against 55 s and 8 s with the capacitance alone (``signoff
       sim``, one core, its extraction included; *Budgets*, section The tile). Open as
       ``unbuilt:review3:T1``.
   * - T2, solid Metal4 shield under the Cf array
     - high
     - A plate of about 81 µm a side breaks Slt.c and Slt.i of the kit's rules; only Metal5 and TopMetal1
       are exempt under MIM.
     - vss stripes at most 30 µm wide with gaps of at least 0.6 µm, no clock line under a gap, and the
       shield's capacitance counted over 54 to 82 aF/µm².
     - The tile draws six vss stripes of at most 29.6 µm under the array with 0.6 µm gaps, each tied by
       Via3. ``check_shield`` refuses a plan with a stripe past 30 µm, a gap under 0.6 µm or a clock route
       under a gap (``shield-*`` in ``tests/tile_layout.test``), the layout rule check reads the same from
       the drawn tile (``rules-tile-*`` in ``tests/check_rules.test``), the kit's deck passes the tile in
       ``signoff run``, and the sizer counts 0.41 pF of shield on each output. The extracted capacitance
       from each output to vss agrees with the hand figure within 4 % (``make extraction-tile``,
       ``doc/tile_extraction.md``).
   * - T3, a search miss named as the topology's limit
     - medium
     - Thinning a role to eight options spread by area can drop the long devices that high gain needs, and a
       tighter limit can come out smaller than a looser one.
     - Thinning keeps the longest-L and highest-gm/gds option of every role; a failed point is searched again
       with the named role unthinned; each winner is judged at every looser point.
     - Built: ``pareto`` keeps both options, ``attempt`` searches again with the named role's whole front,
       and ``ortho-sizer sweep`` prints a looser point whose answer is larger as a search miss
       (``tests/sweep.test``, ``tests/sizer.test``). The sweep of dc_gain in *Integrator OTA*, section
       Sweeps, prints one such miss at 72 dB; it and ``reach-inside`` stay listed misses, since the search
       judges at nominal node voltages before the bias is drawn.
   * - T4, margins from the model error alone
     - medium
     - A gain predicted 0.8 dB over 66 dB with a 0.8 dB model error can simulate at 66.0 dB before extraction
       costs anything, and the sizer has no tables at ss −40 °C or ff 85 °C to mend a crossing.
     - Each margin is model error plus extraction shift plus tt sample spread; prediction and simulation under
       the same load; tables at ss −40 °C and ff 85 °C.
     - In part: the margins are model error plus tt spread plus the extraction shift of the whole tile, or
       of the drawn OTA with the wires' resistance where that is worse (*Integrator OTA*, section Margins;
       *Extraction shift*, ``make extraction``). The comparison runs the schematic without the loop bench's
       tile wiring against a prediction in the schematic's form without wiring allowances, so both hold the
       same load. The tables at ss −40 °C and ff 85 °C are built, and the sizer judges every crossing with
       the margins (``sized-crossings`` in ``tests/sizer.test``). The tt spread on the extracted tile is
       measured (0.51 dB, 0.89°, 0.12°, 6.5 %) but not yet in the margins, and the crossings run on the
       schematic only (``unbuilt:review3:T4``).
   * - T5, the CACE datasheet from a second extraction
     - medium
     - cace 2.13 extracts the layout itself whenever its netlist is older than the layout, so its figures need
       not be signoff's.
     - CACE gets signoff's extracted netlist and its log must show it up to date, or the datasheet says whose
       extraction it used and compares the two once.
     - Not built yet, ``unbuilt:review3:T5``.

Review of the noise bench and the stretch benches
-------------------------------------------------

The noise bench and the CMRR, PSRR and offset benches changed the plan's *Benches* section (cycles shorter
than the frame, a source on every group, the method ratio's band). A review that saw only the locked limits,
the plan and the changed plan found four faults.

.. list-table::
   :header-rows: 1
   :widths: 14 8 32 32 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1, the method ratio blind to the noise step
     - high
     - Weighting ``.noise`` by the source's own sinc⁴(f step) cancels the interpolation loss, so a 4 ns step,
       which loses 21 to 31 % of the output rms, still reads about 1.
     - The ratio takes ``.noise`` flat up to the noise points' Nyquist frequency, the band they carry, and
       prints the loss against the whole spectrum apart (6 to 10 % at 1 ns). A 2 ns step then reads about
       0.91 and a 4 ns step 0.86. The review's fix, the whole spectrum, puts the expected ratio at 0.90 at
       ff_cold, under two sigma from 0.85, so the row would fail about one run in thirty by chance; the static
       case is 3 µs, which puts every corner's expected ratio 3.5 sigma above 0.85.
     - Superseded by U1 of the fourth review, whose weighting brings the failing case back: a coarser
       static step reads about 1 again. The step's loss stays printed (``static_hold_loss_pct``), and the
       cycles' step is set at the loss of trnoise at 1 ns (*Noise, CMRR, PSRR and offset*).
   * - N2, the noise bench over its share
     - medium
     - 235 s a corner on the schematic, 11.8 CPU-minutes against 10, more on the extracted netlist.
     - The reset of the cycles is cut from 150 ns to 100 ns, five time constants of the reset loop at tt;
       the static case grew to 3 µs for N1.
     - ``doc/budgets.md``. Under the shares of the fourth review (noise 16) the re-timed bench takes 13.6
       CPU-minutes on the schematic and 13.9 with the OTA extracted.
   * - N3, CMRR set by Cf mismatch
     - medium
     - A common-mode input current lands on both Cf, so CMRR is about 1/|ΔCf/Cf|. The kit gives each Cf
       about 1.4e-4 (1 sigma) at 7.73 pF, so 80 dB at every one of 30 samples needs about 15 times the Cf area,
       far over the area row, whatever the switches.
     - None in the design. The analysis goes into ``signoff/pending`` with the row, and signoff's samples
       carry the capacitors' mismatch (``kit-cap-mismatch-*`` in ``tests/linearity.test``).
     - ``unbuilt:spec:cmrr``.
   * - N4, cycles off the locked frame
     - low
     - The cycles run 100, 40 and 40 ns with the SC-CMFB refresh unclocked, not the frame of treset,
       tgate and thold with cm1 and cm2 clocked.
     - The exception is written in *Noise, CMRR, PSRR and offset*, and checked once against 30 frames of the
       limits with the refresh clocked at ss_hot.
     - ``frames@ss_hot`` in ``make check-integrator``.

Fourth review of the integrator plan
------------------------------------

The fourth review read the plan's seeded noise sources, stretch predictions, tile, shield and budget against
the locked limits. The failing cases below are that review's. Its minor findings are folded into the plan and
wait for the tile.

.. list-table::
   :header-rows: 1
   :widths: 14 8 32 32 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1, the method row measured with a source it does not name
     - high
     - With trrandom in the sign-off bench the noise_method row would no longer judge trnoise, and trnoise
       at 1 ns had read 0.895 to 0.934, 1 to 2 sigma above 0.85.
     - The static windows keep trnoise and weigh ``.noise`` by the source's own sinc⁴(f step); the 30 cycles
       take seeded trrandom Gaussian sources, so hold_noise repeats. Built here, the sources were found to
       carry only the drain channel noise (sid), so each run also takes the ``.noise`` of the sources
       themselves: the expected ratio is 0.988 to 0.994, and every window's lies 3.8 sigma or more inside
       both limits at every corner. The weighting replaces the band of N1; the step's loss stays printed.
     - ``ratio-*``, ``worse-tie``, ``window-expected``, ``deck-sources-by-state``, ``weighted-band-hand``
       and ``committed-windows`` in ``tests/noise.test``; the sign-off runs and the repeated tt run in
       *Noise, CMRR, PSRR and offset*.
   * - U2, a static hold case blind to kT/C
     - high
     - In hold every switch is off, so a kT/C source sized ten times wrong leaves the hold window's ratio
       unchanged.
     - A static reset window beside the hold window, with the figure the worse of the two, and a hand check
       of the track switch's sampled kT/C beside that of the reset.
     - ``precharge_doubled@tt`` (the planted doubling reads 1.243 in the reset window) and ``ktc_track@tt``
       in ``make check-integrator``; ``planted-doubling`` and ``kt-track-hand`` in ``tests/noise.test``.
   * - U3, one Cf plate a side
     - high
     - At 7.75 pF one 71.8 µm plate a side is the least-area array, and two plates cannot share a centroid.
     - At least eight units a capacitor, outside the area search, interleaved about a common centroid, with
       a layout rule check of the two centroids.
     - ``cf_units`` of eight in ``spec/integrator.tcl``; ``cf-units-odd``, ``cf-units-seven`` and ``cf-side-most`` in
       ``tests/cf_layout.test`` refuse an odd count, seven units and a unit over MIM.g, and ``cf-centroid-*``
       hold both centroids at the middle for 8 and 52 units; the layout rule check fails centroids 0.006 µm
       apart (``rules-array-centroid-*`` in ``tests/check_rules.test``) and passes the drawn array, both centroids at
       (55.160, 56.960) µm.
   * - U4, the ledger does not close for the drawn tile
     - high
     - Projected at 79.9 CPU-minutes before the W/2 fault, with noise at 21.5 against 10, and the tile's
       serial work left out.
     - New shares (noise 16), the W/2 fault on the gain row's corner copy, the cycles' step lengthened at
       the loss that trnoise has at 1 ns, and the tile's serial work in the ledger.
     - The shares and the re-timed noise bench in ``doc/budgets.md``, with the tile's layout, DRC, LVS and
       extraction in its serial line and every bench timed on the tile's extraction (*Budgets*, section The
       tile), and the W/2 fault's build, second extraction and three openloop runs in the CI of 0576bbc on
       two cores: every bench inside its share (54.7 of 75 CPU-minutes) and CI green in 41.2 minutes
       (*Budgets*, section The tile's wiring in the loop bench).

Status
------

The project holds the ``input_pair``, ``ota``, ``cf_array``, ``int_switches`` and ``sc_cmfb`` cells and the
``integrator`` tile with their Magic generators, the layout rule check and five layout faults, the device tables with their lookup, accuracy
test and swap fault, the W/2 fault on the gain row's corner copy, the sized OTA, and the integrator's schematics with the op, openloop, loop, linearity,
settling, noise, CMRR, PSRR and offset benches and the budget ledger. Findings R2, R3, R4, R5, R6, R7, R8, R9, R10,
R11 and R12, cases 1, 2 and 5 of the second review, the four findings of the device-table review, O1, O3, O4 and
O5 of the OTA review, I1 of the integrator review, T2 of the third review, N2, N3 and N4 of the noise review and
U1, U2, U3 and U4 of the fourth review are covered, and N1 is superseded by U1. R1, I2 and T1 are covered in part. The other
findings have no test or run yet.
