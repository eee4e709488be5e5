* linearity: held output of the integrator against input charge, over clocked frames
* Every frame is a reset of treset, an integration gate of tgate and a hold of thold,
* clocked as in the phase table of the integrator. The conveyor is the current pair
* of the bench: current into in_p and the same out of in_n, with csrc on each input.
* Frame k carries charge_k times qfs in a 200 ns rectangular pulse that starts 120 ns
* into the gate. The run starts from the DC-aided operating point in reset and
* clocks `warm` zero-charge frames before the first measured one. Vd and the output
* common mode at the end of each measured hold go to linearity_frames.txt, which
* benches/linearity_fit.tcl reads.

.param ibias_ref=10u

* FRAMES
* The form run in sign-off: five charges from 0 to qfs in an order that is not
* rising, then the zero-charge frame right after the qfs frame. Up to twelve.
.param frames=6
.param warm=1
* 1 starts from uncharged capacitors (every node at 0 V) instead, to count the warm-up
.param uncharged=0
.param charge_1=0.5
.param charge_2=0
.param charge_3=0.75
.param charge_4=0.25
.param charge_5=1
.param charge_6=0
.param charge_7=0
.param charge_8=0
.param charge_9=0
.param charge_10=0
.param charge_11=0
.param charge_12=0
.csparam frames={frames}
.csparam warm={warm}
.csparam uncharged={uncharged}
.csparam tframe={treset+tgate+thold}
.csparam qfs_c={qfs}
.csparam charge_1={charge_1}
.csparam charge_2={charge_2}
.csparam charge_3={charge_3}
.csparam charge_4={charge_4}
.csparam charge_5={charge_5}
.csparam charge_6={charge_6}
.csparam charge_7={charge_7}
.csparam charge_8={charge_8}
.csparam charge_9={charge_9}
.csparam charge_10={charge_10}
.csparam charge_11={charge_11}
.csparam charge_12={charge_12}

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
* Pulse k: 1 ns edges and 199 ns flat, so it carries its amplitude times 200 ns.
ICONV1 in_n in_p pulse(0 {charge_1*qfs/200n} {(warm+0)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV2 in_n in_p pulse(0 {charge_2*qfs/200n} {(warm+1)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV3 in_n in_p pulse(0 {charge_3*qfs/200n} {(warm+2)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV4 in_n in_p pulse(0 {charge_4*qfs/200n} {(warm+3)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV5 in_n in_p pulse(0 {charge_5*qfs/200n} {(warm+4)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV6 in_n in_p pulse(0 {charge_6*qfs/200n} {(warm+5)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV7 in_n in_p pulse(0 {charge_7*qfs/200n} {(warm+6)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV8 in_n in_p pulse(0 {charge_8*qfs/200n} {(warm+7)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV9 in_n in_p pulse(0 {charge_9*qfs/200n} {(warm+8)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV10 in_n in_p pulse(0 {charge_10*qfs/200n} {(warm+9)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV11 in_n in_p pulse(0 {charge_11*qfs/200n} {(warm+10)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)
ICONV12 in_n in_p pulse(0 {charge_12*qfs/200n} {(warm+11)*(treset+tgate+thold)+treset+120n} 1n 1n 199n 1)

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
let tstop = (warm + frames)*tframe
* 10 ns steps at most: 1 ns steps moved no frame by more than 15 uV at tt
if uncharged > 0.5
  tran 10n $&tstop 0 10n uic
else
  tran 10n $&tstop 0 10n
end
let vd = v(out_p) - v(out_n)
let cm = (v(out_p) + v(out_n))/2
let qfs_pc = qfs_c*1e12
echo "frames = $&frames" > linearity_frames.txt
print qfs_pc >> linearity_frames.txt
let k = 1
while k <= frames
  let t = (warm + k)*tframe - 10n
  meas tran vd_v find vd at=$&t
  meas tran cm_v find cm at=$&t
  let frame = k
  let charge_pc = charge_{$&k}*qfs_c*1e12
  print frame charge_pc vd_v cm_v >> linearity_frames.txt
  let k = k + 1
end
.endc
.end
