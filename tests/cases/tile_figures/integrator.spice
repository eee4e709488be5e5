* integrator, extracted by Magic
.subckt integrator vdd vss in_p in_n out_p out_n vocm ibias vrst_p vrst_n rst trk cm1 cm2
X0 vg_p out_n cap_cmim l=20u w=20u
X1 vg_p out_n cap_cmim l=20u
+ w=20u
X2 out_n vg_p cap_cmim l=20u w=20u
X3 vg_n out_p cap_cmim l=20u w=20u
X4 out_p out_p cap_cmim l=1.14u w=0.1m
X5 xcmfb_gate_p xcmfb_top_p cap_cmim l=7u w=7u
X6 vg_n out_p cap_cmim l=10u w=40u
X7 vg_p ron vrst_p vss sg13_hv_nmos w=2u l=0.45u
Cw0 vg_p out_n 10f
Cw1 out_n vg_p 2.5e-15
Cw2 vg_n out_p 1f
Cw3 vg_p vss 50f
.ends
