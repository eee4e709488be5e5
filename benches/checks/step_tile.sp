* step_tile: DM phase margin in hold at zero charge from the step response of the extracted tile, tt

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include build/extracted/integrator.spice

.param vdd=3.3
.param ibias_ref=10u
.param cload=1p
.param csrc=1p
.param vd_zero=-1
.param vstep=1m
.param cf=7.77p

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VSS vss 0 0
VOCM vocm 0 {vdd/2}
VRSTP vrst_p 0 {vdd/2-0.5}
VRSTN vrst_n 0 {vdd/2+0.5}
IREF vdd ibias {ibias_ref}

* HOLD PHASES
VRST rst 0 0
VTRK trk 0 0
VCM1 cm1 0 {vdd}
VCM2 cm2 0 0

XDUT vdd vss in_p in_n out_p out_n vocm ibias vrst_p vrst_n rst trk cm1 cm2 integrator

* LOOP STEP
* The tile's loop cannot be opened, so a charge of vstep cf/2 a side goes onto the
* virtual grounds at 20 ns, a pulse of 100 ps area with 10 ps edges. Cf takes it,
* and Vd steps by about vstep with the closed loop's overshoot, after a kick of
* the opposite sign that Cf couples onto the outputs at once. A charge into the OTA
* gates would first charge their own 0.2 pF through the input switch and overshoot
* by far more than the loop does.
IVGP 0 xdut.vg_p pulse(0 {vstep*cf/2/100p} 20n 10p 10p 90p 1)
IVGN 0 xdut.vg_n pulse(0 {-vstep*cf/2/100p} 20n 10p 10p 90p 1)

* LOAD AND CONVEYOR
CLP out_p 0 {cload}
CLN out_n 0 {cload}
CSP in_p 0 {csrc}
CSN in_n 0 {csrc}
ICONV in_n in_p 0

* DC AIDS
ESERVO servo 0 vol='max(0, min(vdd, (v(out_p)+v(out_n))/2 - v(vocm) + v(ibias)))'
LSERVO servo xdut.vcmfb 1T
VVD vd_level 0 {vd_zero}
EVGN vgn_aid 0 vol='v(vocm) + (v(out_p)-v(out_n))/2 - v(vd_level)/2'
EVGP vgp_aid 0 vol='v(vocm) - (v(out_p)-v(out_n))/2 + v(vd_level)/2'
LVGN vgn_aid xdut.vg_n 1T
LVGP vgp_aid xdut.vg_p 1T
.nodeset v(out_p)={vdd/2-0.5} v(out_n)={vdd/2+0.5} v(xdut.vg_p)={vdd/2} v(xdut.vg_n)={vdd/2}

.control
save out_p out_n
tran 20p 200n 0 20p
let od = v(out_p)-v(out_n)
meas tran gate_before find od at=19n
meas tran gate_final avg od from=180n to=200n
meas tran gate_low min od from=20n to=200n
meas tran gate_high max od from=20n to=200n
let gate_change = gate_final - gate_before
let gate_dip = (gate_low - gate_final)/gate_change
let gate_rise = (gate_high - gate_final)/gate_change
let gate_over = (gate_dip + gate_rise + abs(gate_dip - gate_rise))/2

* SECOND-ORDER MARGIN
let gate_zeta = -ln(gate_over)/sqrt(pi^2 + ln(gate_over)^2)
let gate_pm = 180/pi*atan(2*gate_zeta/sqrt(sqrt(1 + 4*gate_zeta^4) - 2*gate_zeta^2))
echo "gate_change_v = $&gate_change"
echo "gate_overshoot = $&gate_over"
echo "gate_pm_deg = $&gate_pm"
.endc
.end
