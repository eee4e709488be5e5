* openloop: differential gain of the ota at its operating point
* The DM loop is closed at DC through 1 GH inductors from each output to the
* opposite input, so offset cannot rail the outputs, and opened above a few mHz,
* where the inputs are driven through 1 F. A servo on vcmfb holds the output
* common mode at vocm at DC only. Each output carries the integrate-state load,
* cload and Cf in series with csrc. The phase at unity gain is printed for the
* pole comparison; the phase-margin rows belong to the loop bench.

.param ibias_ref=10u
.param cf=7.75p
.param vd_dc=0

VDD vdd 0 {vdd}
VSS vss 0 0
VOCM vocm 0 {vdd/2}
IREF vdd ibias {ibias_ref}

XOTA in_p in_n out_p out_n vcmfb ibias vdd vss ota

* INTEGRATE-STATE LOAD
CLP out_p 0 {cload}
CLN out_n 0 {cload}
CFP out_p src_p {cf}
CFN out_n src_n {cf}
CSP src_p 0 {csrc}
CSN src_n 0 {csrc}
RSP src_p 0 1G
RSN src_n 0 1G

* DC AIDS AND DRIVE
* The sources beside the inductors hold the differential output at vd_dc, so
* the gain can also be read at the ends of the swing.
LFP out_n fb_p 1G
LFN out_p fb_n 1G
VXP fb_p in_p dc {-vd_dc/2}
VXN fb_n in_n dc {vd_dc/2}
CDP in_p drive_p 1
CDN in_n drive_n 1
VDP drive_p 0 dc 0 ac 0.5
VDN drive_n 0 dc 0 ac 0.5 180
* The servo is clamped to the rails, and the start point is given, because an
* unclamped servo lets the first Newton steps park the gate far outside the supply.
ESERVO servo 0 vol='max(0, min(vdd, v(ibias) + 1000*((v(out_p)+v(out_n))/2 - v(vocm))))'
LSERVO servo vcmfb 1G
CSERVO vcmfb 0 1
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(in_p)={vdd/2} v(in_n)={vdd/2}

.control
op
let cm_error_mv = ((v(out_p)+v(out_n))/2 - v(vocm))*1000
let vd_v = v(out_p)-v(out_n)
echo "output_cm_error_mv = $&cm_error_mv"
echo "output_vd_v = $&vd_v"
ac dec 20 1 10G
let gain = (v(out_p)-v(out_n))/(v(in_p)-v(in_n))
let gain_mag = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac gain_at_10hz find gain_mag at=10
meas ac ugf_hz when gain_mag=0
meas ac ugf_phase_deg find gain_phase at=ugf_hz
echo "gain_db = $&gain_at_10hz"
.endc
.end
