* settling: Vd at the end of the integration gate against its value at the end of hold
* One zero-charge frame from the DC-aided operating point in reset, then a frame
* with qfs in a rectangular pulse that takes the same share of the gate at every
* tgate: it starts 3/11 of tgate into the gate and lasts 5/11 of it (120 ns and
* 200 ns of a 440 ns gate). Vd at the end of the first hold, at the end of the
* second gate and at the end of the second hold go to settling_values.txt, which
* benches/settling_error.tcl reads. The gate_settling row runs it at tgate of
* 20 ns and 440 ns.

.param ibias_ref=10u
.csparam tframe={treset+tgate+thold}
.csparam tgate_s={tgate}
.csparam treset_s={treset}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VSS vss 0 0
VOCM vocm 0 {vdd/2}
VRSTP vrst_p 0 {vdd/2-0.5}
VRSTN vrst_n 0 {vdd/2+0.5}
IREF vdd ibias {ibias_ref}

* PHASES
* rst is high for treset at the start of each frame and trk for the gate after it.
* In reset cm1 and cm2 run three 100 ns refresh cycles, the last cm2 pulse ending
* 150 ns before rst falls; cm1 stays high from 140 ns before the end of reset.
VRST rst 0 pulse({vdd} 0 {treset} 1n 1n {tgate+thold-2n} {treset+tgate+thold})
VTRK trk 0 pulse(0 {vdd} {treset} 1n 1n {tgate-2n} {treset+tgate+thold})
VCM1 cm1 0 pwl(0 {vdd} {treset-400n} {vdd} {treset-399.5n} 0 {treset-340.5n} 0 {treset-340n} {vdd}
+ {treset-300n} {vdd} {treset-299.5n} 0 {treset-240.5n} 0 {treset-240n} {vdd}
+ {treset-200n} {vdd} {treset-199.5n} 0 {treset-140.5n} 0 {treset-140n} {vdd} {treset+tgate+thold} {vdd}) r=0
VCM2 cm2 0 pwl(0 0 {treset-390n} 0 {treset-389.5n} {vdd} {treset-350.5n} {vdd} {treset-350n} 0
+ {treset-290n} 0 {treset-289.5n} {vdd} {treset-250.5n} {vdd} {treset-250n} 0
+ {treset-190n} 0 {treset-189.5n} {vdd} {treset-150.5n} {vdd} {treset-150n} 0 {treset+tgate+thold} 0) r=0

* INTEGRATOR
XDUT vdd vss in_p in_n out_p out_n vocm ibias vrst_p vrst_n rst trk cm1 cm2 integrator

* LOAD AND CONVEYOR
CLP out_p 0 {cload}
CLN out_n 0 {cload}
CSP in_p 0 {csrc}
CSN in_n 0 {csrc}
* Edges of 1/200 of the pulse, so it carries its amplitude times its length.
ICONV in_n in_p pulse(0 {qfs/(tgate*5/11)} {2*treset+tgate+thold+tgate*3/11} {tgate/440} {tgate/440} {tgate*5/11-tgate/440} 1)

* DC AID OF THE START
* At t = 0 the circuit is in reset with cm1 high, where the CMFB gates touch only
* capacitors. The servo holds them at the level that puts the output common mode at
* vocm, through 1 TH, which carries no current once the clocks run.
ESERVO servo 0 vol='max(0, min(vdd, (v(out_p)+v(out_n))/2 - v(vocm) + v(ibias)))'
LSERVO servo xdut.vcmfb 1T
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(xdut.vg_p)={vdd/2-0.5} v(xdut.vg_n)={vdd/2+0.5}

.control
set numdgt=10
save out_p out_n
let tstop = 2*tframe
tran 10n $&tstop 0 10n
let vd = v(out_p) - v(out_n)
let t_zero = tframe - 10n
let t_gate = tframe + treset_s + tgate_s - 1n
let t_hold = 2*tframe - 10n
meas tran vd_zero_v find vd at=$&t_zero
meas tran vd_gate_v find vd at=$&t_gate
meas tran vd_hold_v find vd at=$&t_hold
print vd_zero_v vd_gate_v vd_hold_v > settling_values.txt
.endc
.end
