* psrr: supply ripple over the differential output it leaves in hold
* The integrator is in hold at zero charge, with the DC aids of the static benches,
* and vdd carries a 1 V AC ripple at probe_frequency. The figure is referred to
* the output, which the SAR converts, because the integrator's own gain is a
* transimpedance.

.param ibias_ref=10u
.param vd_dc=-1
.param probe_frequency=1meg
.csparam probe_c={probe_frequency}

VDD vdd 0 dc {vdd} ac 1
VSS vss 0 0
VOCM vocm 0 {vdd/2}
VRSTP vrst_p 0 {vdd/2-0.5}
VRSTN vrst_n 0 {vdd/2+0.5}
IREF vdd ibias {ibias_ref}

* HOLD
VRST rst 0 0
VTRK trk 0 0
VCM1 cm1 0 {vdd}
VCM2 cm2 0 0

XDUT vdd vss in_p in_n out_p out_n vocm ibias vrst_p vrst_n rst trk cm1 cm2 integrator
CLP out_p 0 {cload}
CLN out_n 0 {cload}
CSP in_p 0 {csrc}
CSN in_n 0 {csrc}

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
let supply_to_vd = mag(v(out_p)-v(out_n))
let supply_to_cm = mag(v(out_p)+v(out_n))/2
let psrr_db = -20*log10(supply_to_vd)
let psrr_cm_db = -20*log10(supply_to_cm)
echo "psrr_cm_db = $&psrr_cm_db"
echo "psrr_db = $&psrr_db"
.endc
.end
