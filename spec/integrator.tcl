# Design choices of the integrator OTA, read by ortho-sizer size integrator
# beside the locked limits. Voltages in V, currents in A, lengths in um.

# OPERATING POINT
set vocm_fraction 0.5           ;# output common mode, vocm = vdd/2
set vicm_fraction 0.5           ;# input common mode after reset, equal to vocm
set ibias 10e-6                 ;# reference current into the ibias port
set input_device sg13_hv_pmos
set vdd_low 3.0                 ;# supply of the swing-end check
set cap_bcs 0.9                 ;# cap_cmim at cap bcs against typical
set cf 7.75e-12                 ;# each feedback capacitor, 129 mV/pC at each output
set zero_vd -1.0                ;# signed Vd after the reset pre-charge
set pulse 200e-9                ;# width of the bench's rectangular charge pulse

# BLOCK AREA ESTIMATE
set cf_units 8                 ;# cap_cmim units of each Cf, even, at least eight
set block_overhead 0.10         ;# SC-CMFB, switches and top-level routing, share of OTA and Cf

# PARASITICS OUTSIDE THE OTA
set cvg_extra 0.1e-12           ;# switches and wiring on each virtual ground
set cout_extra 0.1e-12          ;# wiring on each output, beyond the SC-CMFB capacitors
set shield_area_cap 68e-18      ;# Metal4 to Metal5 under the Cf plates, F/um2 (SG13G2 Process Specification, section 2.17, typical)

# SWITCHES AND SC-CMFB
set switch_ratio 8              ;# input switch pole over the hold crossover
set cmfb_divider 0.5            ;# least sensing divider onto the CMFB gates, refresh apart
set cmfb_cap_sides {4 5 6 7 8 10 12 14 16 20}  ;# square cap_cmim sides tried for sensing and refresh, um
set reset_residue 0.01          ;# full-scale residue after treset, share of the nonlinearity limit
set preset_match 0.15           ;# largest resistance difference of the two pre-charge switches, share
set nonoverlap 5e-9             ;# reset time lost to the break-before-make delays, s
set delay_l 2.0                 ;# L of the two delay inverters of the reset phases, um

# CURRENTS TRIED
# input-pair current of one side and the current of each cascode branch
set pair_currents {50e-6 60e-6 80e-6 100e-6}
set branch_currents {50e-6 60e-6 80e-6 100e-6}
set cmfb_share 0.5              ;# part of each folding sink under vcmfb
set bias_branches 4             ;# mirror branches beside the reference diode

# NODE VOLTAGES TRIED
# drain of each folding sink above vss, and of each PMOS source below vdd
set fold_voltages {0.25 0.3 0.35 0.4 0.45}
set source_voltages {0.25 0.3 0.35 0.4 0.45}

# ROLES
# L choices (um) and gm/ID choices (S/A) of each role
set roles {
    pair    {device sg13_hv_pmos l {0.5 0.6 0.8 1.0 1.5 2 3} gm_id {8 10 12 14 16 18 20}}
    tail    {device sg13_hv_pmos l {0.5 0.6 0.8 1.0 1.5 2 3} gm_id {6 8 10 12 14 16}}
    sink    {device sg13_hv_nmos l {0.5 0.6 0.8 1.0 1.5 2 3 4 5} gm_id {5 6 8 10 12 14 16}}
    cascn   {device sg13_hv_nmos l {0.5 0.6 0.8 1.0 1.5 2 3 4 5} gm_id {8 10 12 14 16 18 20}}
    cascp   {device sg13_hv_pmos l {0.5 0.6 0.8 1.0 1.5 2 3 4 5} gm_id {8 10 12 14 16 18 20}}
    source  {device sg13_hv_pmos l {0.5 0.6 0.8 1.0 1.5 2 3 4 5} gm_id {5 6 8 10 12 14 16}}
}
set survivors 8                 ;# options of each role kept for the joint search

# MARGINS
# Each predicted figure must clear its limit by this much: supply current,
# nonlinearity, hold noise, area and output current as a fraction of the limit,
# gain in dB, phase margin in degrees, headroom in V above the saturation voltage.
# Each is the model error plus the spread over the tt samples plus the shift from
# schematic to extraction, as measured in the integrator OTA note, section Margins.
set margins {
    supply_current    0.06
    dc_gain           1.1
    swing_gain        0.5
    diff_phase_margin 5.1
    cm_phase_margin   2.9
    output_current    0.25
    hold_noise        0.5
    headroom          0.05
    area              0.05
}
