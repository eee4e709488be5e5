* cmrr: differential output per differential input current against per common-mode input current
* The integrator is in integrate, with the DC aids of the static benches. The
* conveyor drives an AC current pair into in_p and in_n at probe_frequency, first
* in antiphase (1 A differential) and then in phase (1 A common mode). Both
* transfers integrate on Cf, so their ratio hardly depends on the frequency; the
* probe sits near the frame rate.

.param ibias_ref=10u
.param vd_dc=0
.param probe_frequency=1meg
.csparam probe_c={probe_frequency}

VDD vdd 0 {vdd}
VSS vss 0 0
VOCM vocm 0 {vdd/2}
VRSTP vrst_p 0 {vdd/2-0.5}
VRSTN vrst_n 0 {vdd/2+0.5}
IREF vdd ibias {ibias_ref}

* INTEGRATE
VRST rst 0 0
VTRK trk 0 {vdd}
VCM1 cm1 0 {vdd}
VCM2 cm2 0 0

XDUT vdd vss in_p in_n out_p out_n vocm ibias vrst_p vrst_n rst trk cm1 cm2 integrator
CLP out_p 0 {cload}
CLN out_n 0 {cload}
CSP in_p 0 {csrc}
CSN in_n 0 {csrc}
IINP 0 in_p dc 0 ac 0.5
IINN 0 in_n dc 0 ac 0.5 180

* DC AIDS
ESERVO servo 0 vol='max(0, min(vdd, (v(out_p)+v(out_n))/2 - v(vocm) + v(ibias)))'
LSERVO servo xdut.vcmfb 1T
EVGN vgn_aid 0 vol='v(vocm) + (v(out_p)-v(out_n))/2 - vd_dc/2'
EVGP vgp_aid 0 vol='v(vocm) - (v(out_p)-v(out_n))/2 + vd_dc/2'
LVGN vgn_aid xdut.vg_n 1T
LVGP vgp_aid xdut.vg_p 1T
.nodeset v(out_p)={vdd/2+vd_dc/2} v(out_n)={vdd/2-vd_dc/2} v(xdut.vg_p)={vdd/2} v(xdut.vg_n)={vdd/2}

.control
ac lin 1 $&probe_c $&probe_c
let dm = mag(v(out_p)-v(out_n))
set dm_plot = $curplot
alter @iinn[acphase] = 0
alter @iinn[acmag] = 1
alter @iinp[acmag] = 1
ac lin 1 $&probe_c $&probe_c
let cm = mag(v(out_p)-v(out_n))
let dm_transimpedance_kohm = {$dm_plot}.dm/1000
let cm_to_dm_ohm = cm
let cmrr_db = 20*log10({$dm_plot}.dm/cm)
echo "dm_transimpedance_kohm = $&dm_transimpedance_kohm"
echo "cm_to_dm_ohm = $&cm_to_dm_ohm"
echo "cmrr_db = $&cmrr_db"
.endc
.end
