* op: operating point of the integrator in hold at zero charge, supply current
* In hold the CMFB gates and the virtual grounds touch only capacitors, gates and
* off switches. The DC aids below reproduce the clocked steady state through 1 TH
* inductors: the sensing capacitors at vocm - v(ibias), as the refresh leaves them,
* and the virtual grounds at vocm with the output at the zero-charge level.

.param ibias_ref=10u
.param vd_dc=-1

VDD vdd 0 {vdd}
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
.nodeset v(out_p)={vdd/2-0.5} v(out_n)={vdd/2+0.5} v(xdut.vg_p)={vdd/2} v(xdut.vg_n)={vdd/2}

.control
op
let supply_ma = -i(VDD)*1000
let cm_error_mv = ((v(out_p)+v(out_n))/2 - v(vocm))*1000
let vd_v = v(out_p)-v(out_n)
let pair_source_v = v(xdut.xota.tail)
echo "supply_current_ma = $&supply_ma"
echo "output_cm_error_mv = $&cm_error_mv"
echo "output_vd_v = $&vd_v"
echo "pair_source_v = $&pair_source_v"
.endc
.end
