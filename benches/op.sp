* op: operating point of the ota in hold, supply current
* Each output sees cload and its Cf back to the opposite input. The inputs
* touch only Cf and gates in hold, so a 1 GH inductor beside each Cf closes
* the DM loop at DC, and a servo on vcmfb holds the output common mode at vocm.

.param ibias_ref=10u
.param cf=7.75p

VDD vdd 0 {vdd}
VSS vss 0 0
VOCM vocm 0 {vdd/2}
IREF vdd ibias {ibias_ref}

XOTA in_p in_n out_p out_n vcmfb ibias vdd vss ota

* HOLD LOAD
CFP out_p in_n {cf}
CFN out_n in_p {cf}
CLP out_p 0 {cload}
CLN out_n 0 {cload}

* DC AIDS
LFP out_p in_n 1G
LFN out_n in_p 1G
* The servo is clamped to the rails, and the start point is given, because an
* unclamped servo lets the first Newton steps park the gate far outside the supply.
ESERVO servo 0 vol='max(0, min(vdd, v(ibias) + 1000*((v(out_p)+v(out_n))/2 - v(vocm))))'
LSERVO servo vcmfb 1G
CSERVO vcmfb 0 1
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(in_p)={vdd/2} v(in_n)={vdd/2}

.control
op
let supply_ma = -i(VDD)*1000
let cm_error_mv = ((v(out_p)+v(out_n))/2 - v(vocm))*1000
echo "supply_current_ma = $&supply_ma"
echo "output_cm_error_mv = $&cm_error_mv"
.endc
.end
