* loop: DM and CM loop gain of the integrator in every phase and cm1, cm2 state
* The OTA, SC-CMFB, Cf array and switches are wired as in the integrator cell, with
* a probe pair between the OTA outputs (a) and the output nets (b). Tian's double
* injection gives each loop's return ratio from a voltage and a current run. The
* probe pair is driven in antiphase for the DM loop and in phase for the CM loop.
* Each state's data goes to loop_STATE_MODE.txt; benches/loop_margins.tcl takes the
* margins and the least over the states. The sweeps run from 100 Hz to 10 GHz, 20
* points a decade. The lowest dominant pole, of the DM loop in reset, lies near 2 kHz
* at tt (25 deg of phase at 1 kHz), so at 100 Hz every loop is within a few degrees
* of 0; a sweep from 1 kHz gave the same margins and crossovers as one from 10 Hz to
* the last printed digit at tt, with the input pair extracted.

.param ibias_ref=10u
.param vd_zero=-1
* top of the output range that the charge_gain row allows
.param vd_full=1.3

VDD vdd 0 {vdd}
VSS vss 0 0
VOCM vocm 0 {vdd/2}
VRSTP vrst_p 0 {vdd/2-0.5}
VRSTN vrst_n 0 {vdd/2+0.5}
IREF vdd ibias {ibias_ref}

* PHASES
VRST rst 0 0
VTRK trk 0 0
VCM1 cm1 0 {vdd}
VCM2 cm2 0 0

* CELLS
XOTA amp_p amp_n a_p a_n vcmfb ibias vdd vss ota
XCMFB out_p out_n vcmfb vocm ibias cm1 cm2 vss sc_cmfb
XCF vg_n out_p vg_p out_n cf_array
XSW in_p in_n vg_p vg_n amp_p amp_n out_p out_n vocm vrst_p vrst_n rst trk vdd vss int_switches

* PROBES
VPRBP out_p a_p dc 0 ac 0
VPRBN out_n a_n dc 0 ac 0
IPRBP 0 out_p dc 0 ac 0
IPRBN 0 out_n dc 0 ac 0

* LOAD AND CONVEYOR
CLP out_p 0 {cload}
CLN out_n 0 {cload}
CSP in_p 0 {csrc}
CSN in_n 0 {csrc}

* DC AIDS
* The CMFB gates touch only capacitors and off switches. The refresh settles the
* sensing capacitors at vocm - v(ibias), which the servo holds through 1 TH. The
* aids are inductors of 1 TH, because 1 GH resonates with the CMFB gates near 6 Hz.
ESERVO servo 0 vol='max(0, min(vdd, (v(out_p)+v(out_n))/2 - v(vocm) + v(ibias)))'
LSERVO servo vcmfb 1T
* Outside reset the virtual grounds touch only capacitors, gates and off switches.
* Each is held at vocm, with the differential output at the level of vd_level,
* through 1 TH and a resistor that the reset states open, because the pre-charge
* switches hold the virtual grounds there.
VVD vd_level 0 {vd_zero}
EVGN vgn_aid 0 vol='v(vocm) + (v(out_p)-v(out_n))/2 - v(vd_level)/2'
EVGP vgp_aid 0 vol='v(vocm) - (v(out_p)-v(out_n))/2 + v(vd_level)/2'
LVGN vgn_aid vgn_l 1T
LVGP vgp_aid vgp_l 1T
RVGN vgn_l vg_n 1m
RVGP vgp_l vg_p 1m
* Between cm1 and cm2 both refresh plates float; they are held at their cm1 levels.
* The gap closes each through 1 kOhm: no DC current flows there, and 1 TH is 6e14 Ohm
* at 100 Hz. With 1 mOhm the first operating point of reset_gap took about 2,900
* Newton iterations on the netlist with the input pair extracted, with 1 kOhm 10.
LRTP vocm rtp_l 1T
LRTN vocm rtn_l 1T
LRBP ibias rbp_l 1T
LRBN ibias rbn_l 1T
RRTP rtp_l xcmfb.top_p 1e15
RRTN rtn_l xcmfb.top_n 1e15
RRBP rbp_l xcmfb.gate_p 1e15
RRBN rbn_l xcmfb.gate_n 1e15
* Start of every operating point: the reset state at tt, with the outputs at vdd/2,
* the virtual grounds at the reset levels, the switch logic in reset, and the OTA's
* inner nodes and the refresh plates near their tt values. It is a guess only; each
* state still solves its own point. From it no op at tt needs gmin stepping, which
* the outputs and virtual grounds alone could not give: the 29 ops at tt took about
* 1500 Newton iterations instead of 5280 (12 by gmin stepping). The refresh plates
* start at their levels in reset with cm2 high; 20 mV away from them that state went
* to gmin stepping on the netlist with the input pair extracted.
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(a_p)={vdd/2} v(a_n)={vdd/2} v(amp_p)={vdd/2} v(amp_n)={vdd/2}
.nodeset v(vg_p)={vdd/2-0.5} v(vg_n)={vdd/2+0.5} v(vcmfb)=0.84
.nodeset v(xsw.ron)={vdd} v(xsw.ron_b)=0 v(xsw.rst_b)=0 v(xsw.rst_d)={vdd} v(xsw.run)=0 v(xsw.trk_b)={vdd}
+ v(xsw.nor_mid)={vdd} v(xsw.nand_mid)=0
.nodeset v(xota.fold_p)=0.36 v(xota.fold_n)=0.36 v(xota.vcn)=1.18 v(xota.vbp)={vdd-0.83} v(xota.vcp)={vdd-1.34}
+ v(xota.drop_p)={vdd-0.36} v(xota.drop_n)={vdd-0.36} v(xota.vbt)={vdd-0.89} v(xota.tail)={vdd-0.78}
.nodeset v(xcmfb.gate_p)=0.839 v(xcmfb.gate_n)=0.839 v(xcmfb.top_p)={vdd/2+0.021} v(xcmfb.top_n)={vdd/2+0.021}

.control
set wr_singlescale
set wr_vecnames
op
set op_plot = $curplot
setplot const
let supply = {$op_plot}.v(vdd)
let zero = {$op_plot}.v(vd_level)

* STATES
* rst, trk, cm1 and cm2 as logic levels, and the differential output level
compose rsts values 1 1 1 0 0 0 0
compose trks values 0 0 0 1 1 0 0
compose cm1s values 1 0 0 1 1 1 1
compose cm2s values 0 0 1 0 0 0 0
compose fulls values 0 0 0 0 1 0 1
let index = 0
foreach state reset_cm1 reset_gap reset_cm2 integrate_zero integrate_full hold_zero hold_full
  alter vrst dc = rsts[index]*supply
  alter vtrk dc = trks[index]*supply
  alter vcm1 dc = cm1s[index]*supply
  alter vcm2 dc = cm2s[index]*supply
  alter vvd dc = zero + fulls[index]*(1.3 - zero)
  if rsts[index] > 0.5
    alter rvgn r = 1e15
    alter rvgp r = 1e15
  else
    alter rvgn r = 1m
    alter rvgp r = 1m
  end
  if cm1s[index] + cm2s[index] < 0.5
    alter rrtp r = 1k
    alter rrtn r = 1k
    alter rrbp r = 1k
    alter rrbn r = 1k
  else
    alter rrtp r = 1e15
    alter rrtn r = 1e15
    alter rrbp r = 1e15
    alter rrbn r = 1e15
  end

  * DM: voltage injection, then current injection
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0
  alter @vprbp[acmag] = 1
  alter @vprbn[acmag] = 1
  alter @vprbn[acphase] = 180
  ac dec 20 100 10G
  set run_v = $curplot
  let va = (v(a_p)-v(a_n))/2
  let vb = (v(out_p)-v(out_n))/2
  let ip = -(i(vprbp)-i(vprbn))/2
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0
  alter @iprbp[acmag] = 1
  alter @iprbn[acmag] = 1
  alter @iprbn[acphase] = 180
  ac dec 20 100 10G
  let va = (v(a_p)-v(a_n))/2
  let vb = (v(out_p)-v(out_n))/2
  let ip = -(i(vprbp)-i(vprbn))/2
  let re_va_v = real({$run_v}.va)
  let im_va_v = imag({$run_v}.va)
  let re_vb_v = real({$run_v}.vb)
  let im_vb_v = imag({$run_v}.vb)
  let re_ip_v = real({$run_v}.ip)
  let im_ip_v = imag({$run_v}.ip)
  let re_va_i = real(va)
  let im_va_i = imag(va)
  let re_vb_i = real(vb)
  let im_vb_i = imag(vb)
  let re_ip_i = real(ip)
  let im_ip_i = imag(ip)
  wrdata loop_{$state}_dm.txt re_va_v im_va_v re_vb_v im_vb_v re_ip_v im_ip_v re_va_i im_va_i re_vb_i im_vb_i re_ip_i im_ip_i

  * CM: the same with the pair in phase
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0
  alter @vprbp[acmag] = 1
  alter @vprbn[acmag] = 1
  alter @vprbn[acphase] = 0
  ac dec 20 100 10G
  set run_v = $curplot
  let va = (v(a_p)+v(a_n))/2
  let vb = (v(out_p)+v(out_n))/2
  let ip = -(i(vprbp)+i(vprbn))/2
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0
  alter @iprbp[acmag] = 1
  alter @iprbn[acmag] = 1
  alter @iprbn[acphase] = 0
  ac dec 20 100 10G
  let va = (v(a_p)+v(a_n))/2
  let vb = (v(out_p)+v(out_n))/2
  let ip = -(i(vprbp)+i(vprbn))/2
  let re_va_v = real({$run_v}.va)
  let im_va_v = imag({$run_v}.va)
  let re_vb_v = real({$run_v}.vb)
  let im_vb_v = imag({$run_v}.vb)
  let re_ip_v = real({$run_v}.ip)
  let im_ip_v = imag({$run_v}.ip)
  let re_va_i = real(va)
  let im_va_i = imag(va)
  let re_vb_i = real(vb)
  let im_vb_i = imag(vb)
  let re_ip_i = real(ip)
  let im_ip_i = imag(ip)
  wrdata loop_{$state}_cm.txt re_va_v im_va_v re_vb_v im_vb_v re_ip_v im_ip_v re_va_i im_va_i re_vb_i im_vb_i re_ip_i im_ip_i
  let index = index + 1
end
.endc
.end
