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
* The block TILE WIRING holds what the tile's extraction adds to the cells' own:
* the shield, the routing between the cells and their couplings. `make loop-bench`
* writes it; it is not edited by hand.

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

* TILE WIRING
* Written by ortho-sizer bench loop from integrator.spice less the cells' own extractions.
* 196 capacitors, 1389.5 fF in all; 0.189 fF under 0.01 fF a pair and 0.755 fF that
* the cells hold more than the tile are left out.
CT0 amp_n amp_p 2.3807e-14
CT1 amp_n ibias 9.744e-17
CT2 amp_n in_n 8.405e-17
CT3 amp_n in_p 8.429e-17
CT4 amp_n out_n 4.8152e-16
CT5 amp_n out_p 2.2727e-15
CT6 amp_n rst 4.169e-17
CT7 amp_n vcmfb 1.014e-14
CT8 amp_n vdd 1.6786e-16
CT9 amp_n vg_n 1.0434e-16
CT10 amp_n vg_p 9.086e-17
CT11 amp_n vocm 2.6206e-16
CT12 amp_n vrst_n 1.0551e-16
CT13 amp_n vrst_p 1.056e-16
CT14 amp_n vss 9.8965e-15
CT15 amp_n xota.fold_n 9.7496e-15
CT16 amp_p ibias 3.089e-17
CT17 amp_p in_n 8.498e-17
CT18 amp_p in_p 8.474e-17
CT19 amp_p out_n 5.0467e-16
CT20 amp_p out_p 1.3053e-16
CT21 amp_p rst 4.166e-17
CT22 amp_p vcmfb 3.212e-17
CT23 amp_p vdd 1.6824e-16
CT24 amp_p vg_n 1.3226e-14
CT25 amp_p vg_p 9.095e-17
CT26 amp_p vocm 6.145e-17
CT27 amp_p vrst_n 1.0616e-16
CT28 amp_p vrst_p 1.0639e-16
CT29 amp_p vss 1.2874e-14
CT30 cm1 cm2 2.6224e-15
CT31 cm1 ibias 3.0642e-16
CT32 cm1 out_n 1.5429e-16
CT33 cm1 out_p 8.44e-17
CT34 cm1 vcmfb 3.452e-16
CT35 cm1 vg_n 8.825e-17
CT36 cm1 vg_p 1.095e-17
CT37 cm1 vss 2.8516e-15
CT38 cm2 out_n 2.783e-17
CT39 cm2 out_p 5.383e-17
CT40 cm2 vss 2.1994e-15
CT41 cm2 xcmfb.top_n 1.718e-17
CT42 cm2 xcmfb.top_p 7.995e-17
CT43 ibias in_n 5.627e-17
CT44 ibias in_p 5.608e-17
CT45 ibias out_n 4.236e-16
CT46 ibias out_p 1.9246e-16
CT47 ibias vcmfb 1.1568e-14
CT48 ibias vdd 5.739e-17
CT49 ibias vg_n 7.442e-17
CT50 ibias vg_p 3.339e-17
CT51 ibias vocm 1.9262e-14
CT52 ibias vrst_n 6.964e-17
CT53 ibias vrst_p 5.646e-17
CT54 ibias vss 1.3774e-14
CT55 in_n in_p 1.1541e-14
CT56 in_n out_n 1.0316e-16
CT57 in_n out_p 1.2844e-16
CT58 in_n rst 5.598e-17
CT59 in_n trk 1.248e-17
CT60 in_n vcmfb 5.216e-17
CT61 in_n vdd 2.1638e-16
CT62 in_n vg_n 1.69e-17
CT63 in_n vg_p 6.4154e-16
CT64 in_n vocm 1.0856e-16
CT65 in_n vrst_n 1.8146e-16
CT66 in_n vrst_p 1.1062e-14
CT67 in_n vss 2.867e-15
CT68 in_p out_n 1.0321e-16
CT69 in_p out_p 1.2684e-16
CT70 in_p rst 4.826e-17
CT71 in_p vcmfb 5.199e-17
CT72 in_p vdd 1.8432e-16
CT73 in_p vg_p 5.529e-17
CT74 in_p vocm 1.0948e-14
CT75 in_p vrst_n 8.242e-17
CT76 in_p vrst_p 6.902e-17
CT77 in_p vss 3.8843e-15
CT78 out_n out_p 2.7759e-14
CT79 out_n rst 2.0462e-16
CT80 out_n vcmfb 1.0913e-14
CT81 out_n vdd 2.3632e-15
CT82 out_n vg_n 7.914e-16
CT83 out_n vg_p 1.1513e-14
CT84 out_n vocm 1.444e-15
CT85 out_n vrst_n 2.9276e-16
CT86 out_n vrst_p 4.7394e-16
CT87 out_n vss 3.9983e-13
CT88 out_n xcmfb.gate_n 2.632e-16
CT89 out_n xcmfb.gate_p 2.6429e-16
CT90 out_n xcmfb.top_n 1.4202e-16
CT91 out_n xcmfb.top_p 1.1867e-16
CT92 out_n xota.drop_n 2.26e-17
CT93 out_n xota.drop_p 2.39e-17
CT94 out_n xota.fold_n 2.534e-16
CT95 out_n xota.fold_p 2.443e-16
CT96 out_n xota.tail 1.1799e-15
CT97 out_n xota.vbt 7.249e-17
CT98 out_n xota.vcn 6.283e-16
CT99 out_n xota.vcp 1.3619e-16
CT100 out_n xsw.rst_b 2.325e-17
CT101 out_n xsw.rst_d 1.052e-17
CT102 out_p rst 8.636e-17
CT103 out_p vcmfb 1.753e-16
CT104 out_p vdd 1.8687e-14
CT105 out_p vg_n 1.1519e-14
CT106 out_p vg_p 2.1636e-16
CT107 out_p vocm 1.2281e-16
CT108 out_p vrst_n 2.343e-16
CT109 out_p vrst_p 2.2082e-16
CT110 out_p vss 3.9574e-13
CT111 out_p xota.drop_n 2.072e-17
CT112 out_p xota.drop_p 2.16e-17
CT113 out_p xota.fold_n 6.21e-17
CT114 out_p xota.tail 4.116e-17
CT115 out_p xota.vbp 8.658e-17
CT116 out_p xota.vbt 6.31e-17
CT117 out_p xota.vcn 1.56e-17
CT118 out_p xota.vcp 1.843e-17
CT119 rst trk 4.7382e-15
CT120 rst vdd 3.943e-16
CT121 rst vg_p 8.826e-17
CT122 rst vocm 6.685e-17
CT123 rst vrst_n 4.7966e-15
CT124 rst vrst_p 5.292e-17
CT125 rst vss 5.7008e-15
CT126 trk vdd 5.6293e-15
CT127 trk vss 3.1618e-15
CT128 vcmfb vdd 5.696e-17
CT129 vcmfb vg_n 6.299e-17
CT130 vcmfb vg_p 3.21e-17
CT131 vcmfb vocm 8.8966e-15
CT132 vcmfb vrst_n 6.539e-17
CT133 vcmfb vrst_p 5.233e-17
CT134 vcmfb vss 1.2574e-14
CT135 vcmfb xota.fold_n 2.102e-17
CT136 vcmfb xota.fold_p 2.092e-17
CT137 vcmfb xota.vbt 5.4301e-16
CT138 vdd vg_n 2.3522e-16
CT139 vdd vg_p 3.427e-16
CT140 vdd vocm 1.3653e-16
CT141 vdd vrst_n 7.6828e-17
CT142 vdd vrst_p 1.4173e-16
CT143 vdd vss 7.6716e-14
CT144 vdd xota.fold_n 6.6391e-16
CT145 vdd xota.fold_p 7.0904e-16
CT146 vdd xsw.trk_b 1.1292e-16
CT147 vg_n vg_p 2.4195e-14
CT148 vg_n vocm 6.514e-17
CT149 vg_n vrst_n 3.1756e-16
CT150 vg_n vrst_p 1.3368e-16
CT151 vg_n vss 1.4611e-14
CT152 vg_n xota.fold_n 1.964e-17
CT153 vg_n xota.fold_p 1.804e-17
CT154 vg_n xota.tail 2.9307e-16
CT155 vg_n xota.vbp 2.545e-17
CT156 vg_n xota.vbt 1.56e-17
CT157 vg_p vocm 8.878e-17
CT158 vg_p vrst_n 1.446e-16
CT159 vg_p vrst_p 1.4267e-16
CT160 vg_p vss 1.9099e-14
CT161 vg_p xota.fold_n 5.305e-17
CT162 vg_p xota.fold_p 5.408e-17
CT163 vg_p xota.tail 2.1253e-16
CT164 vg_p xota.vcn 3.4676e-16
CT165 vg_p xota.vcp 4.728e-17
CT166 vg_p xsw.rst_b 1.393e-17
CT167 vocm vrst_n 8.292e-17
CT168 vocm vrst_p 1.3595e-15
CT169 vocm vss 7.7934e-15
CT170 vrst_n vrst_p 1.4385e-14
CT171 vrst_n vss 7.3974e-15
CT172 vrst_n xota.fold_n 3.296e-17
CT173 vrst_n xota.vbt 5.284e-16
CT174 vrst_p vss 3.2911e-15
CT175 vss xcmfb.gate_n 2.3741e-15
CT176 vss xcmfb.gate_p 1.7103e-15
CT177 vss xcmfb.top_n 2.2898e-15
CT178 vss xcmfb.top_p 2.0894e-15
CT179 vss xota.drop_n 3.4433e-15
CT180 vss xota.drop_p 3.2294e-15
CT181 vss xota.fold_n 8.1399e-15
CT182 vss xota.fold_p 1.3171e-14
CT183 vss xota.tail 6.0889e-15
CT184 vss xota.vbp 8.3993e-15
CT185 vss xota.vbt 8.468e-15
CT186 vss xota.vcn 1.425e-14
CT187 vss xota.vcp 8.9363e-15
CT188 vss xsw.nand_mid 2.5699e-16
CT189 vss xsw.nor_mid 2.5513e-16
CT190 vss xsw.ron 2.8399e-15
CT191 vss xsw.ron_b 3.0346e-15
CT192 vss xsw.rst_b 3.269e-15
CT193 vss xsw.rst_d 2.394e-15
CT194 vss xsw.run 2.5425e-15
CT195 vss xsw.trk_b 3.079e-15
* END OF TILE WIRING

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
