* offset: input-referred offset of the integrator's OTA
* The integrator is in integrate, and the DC aids hold the CMFB gates as the
* refresh leaves them and the virtual grounds at vocm with the output at vd_dc,
* through 1 TH inductors, so the OTA settles where its own offset puts its inputs.
* The offset is the differential voltage at the OTA inputs, amp_p less amp_n,
* less the part Vd/A that the finite gain needs.

.param ibias_ref=10u
.param vd_dc=0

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

* DC AIDS
ESERVO servo 0 vol='max(0, min(vdd, (v(out_p)+v(out_n))/2 - v(vocm) + v(ibias)))'
LSERVO servo xdut.vcmfb 1T
EVGN vgn_aid 0 vol='v(vocm) + (v(out_p)-v(out_n))/2 - vd_dc/2'
EVGP vgp_aid 0 vol='v(vocm) - (v(out_p)-v(out_n))/2 + vd_dc/2'
LVGN vgn_aid xdut.vg_n 1T
LVGP vgp_aid xdut.vg_p 1T
.nodeset v(out_p)={vdd/2+vd_dc/2} v(out_n)={vdd/2-vd_dc/2} v(xdut.vg_p)={vdd/2} v(xdut.vg_n)={vdd/2}

.control
op
let vd_v = v(out_p)-v(out_n)
let input_offset_mv = (v(xdut.amp_p)-v(xdut.amp_n))*1000
echo "output_vd_v = $&vd_v"
echo "input_offset_mv = $&input_offset_mv"
.endc
.end
