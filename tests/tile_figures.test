source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::tile_figures
package require ortho::limits
package require ortho::runs
package require ortho::noise

set figure_cases [file join $cases tile_figures]
set rows [dict merge [ortho::limits::rows [file join $root signoff integrator.limits.toml]] \
    [ortho::limits::rows [file join $root signoff integrator.toml]]]

proc row {figure units} {
    dict create figure $figure units $units
}

# PRINTED PLACES
test figures-places {decimal places of fixed, exponent and whole prints} -body {
    lmap text {0.001157 257.001680 -1.0252490 2.5e-3 1e3 257 .5} {ortho::tile_figures::places $text}
} -result {6 6 7 4 -3 0 1}

test figures-places-garbled {a print that is no number fails} -body {
    ortho::tile_figures::places 257.0o168
} -returnCodes error -result {'257.0o168' is not a printed number}

# AGREEMENT TO PRINT PRECISION
test figures-agree-same {the same print agrees with no unit apart} -body {
    set result [ortho::tile_figures::agree 257.001680 257.001680]
    list [dict get $result units] [dict get $result pass]
} -result {0 1}

test figures-agree-one-unit {one unit in the last place of each figure agrees} -body {
    lmap {signoff plain} {0.001157 0.001158 257.001680 257.001679 -1.0252490 -1.0252491} {
        dict get [ortho::tile_figures::agree $signoff $plain] pass
    }
} -result {1 1 1}

test figures-agree-past {two units in the last place of each figure fail} -body {
    lmap {signoff plain} {0.001157 0.001159 257.001680 257.001678 -1.0252490 -1.0252492} {
        set result [ortho::tile_figures::agree $signoff $plain]
        list [dict get $result units] [dict get $result pass]
    }
} -result {{2 0} {2 0} {2 0}}

test figures-agree-trailing-zeros {signoff's table drops trailing zeros, so the finer print sets the place} -body {
    list [dict get [ortho::tile_figures::agree 257.00168 257.001680] pass] \
        [dict get [ortho::tile_figures::agree 257.00168 257.001682] pass] \
        [dict get [ortho::tile_figures::agree 257.001682 257.00168] pass]
} -result {1 0 0}

test figures-agree-planted {a factor of 2 or a swapped sign fails by far} -body {
    list [dict get [ortho::tile_figures::agree 257.00168 514.003360] pass] \
        [dict get [ortho::tile_figures::agree -1.025249 1.0252490] pass] \
        [dict get [ortho::tile_figures::agree 0.001157 0.002314] pass]
} -result {0 0 0}

test figures-farthest-orders {the row most units apart is picked in either order} -body {
    list [dict get [ortho::tile_figures::farthest [list [row gain 0] [row zero 3]]] figure] \
        [dict get [ortho::tile_figures::farthest [list [row zero 3] [row gain 0]]] figure]
} -result {zero zero}

test figures-farthest-tie {on a tie the first row is picked} -body {
    list [dict get [ortho::tile_figures::farthest [list [row gain 1] [row zero 1]]] figure] \
        [dict get [ortho::tile_figures::farthest [list [row zero 1] [row gain 1]]] figure]
} -result {gain zero}

test figures-farthest-none {no rows fail} -body {
    ortho::tile_figures::farthest {}
} -returnCodes error -result {no figures to compare}

# SIGNOFF AND PLAIN FIGURES
test figures-signoff-values {the rows of signoff's table go to their figures} -body {
    ortho::tile_figures::signoff_values [file join $figure_cases values.csv] $rows tt
} -result {linearity.nonlinearity_pct 0.001157 linearity.gain_mv_per_pc 257.00168 linearity.zero_vd_v -1.025249}

test figures-signoff-other-corner {rows of another corner are left out} -body {
    set path [write_case figures_corners.csv "row,where,value,unit,netlist\ncharge_gain_corners,ss_hot,230.1,mV/pC,layout\ncharge_gain_corners,tt,257.00168,mV/pC,layout\n"]
    ortho::tile_figures::signoff_values $path $rows tt
} -result {linearity.gain_mv_per_pc 257.00168}

test figures-signoff-garbled {a value that is no number fails} -body {
    ortho::tile_figures::signoff_values [file join $figure_cases values_garbled.csv] $rows tt
} -returnCodes error -match glob -result {*row charge_gain_corners has '257.00l68', not a number}

test figures-signoff-missing {a missing table fails} -body {
    ortho::tile_figures::signoff_values [file join $figure_cases absent.csv] $rows tt
} -returnCodes error -match glob -result {signoff values table */absent.csv does not exist}

test figures-signoff-header {a table without its header fails} -body {
    ortho::tile_figures::signoff_values [write_case figures_header.csv "charge_gain_corners,tt,257.00168,mV/pC,layout\n"] $rows tt
} -returnCodes error -match glob -result {*does not start with 'row,where,value,unit,netlist'}

test figures-signoff-unknown-row {a row the configuration lacks fails} -body {
    ortho::tile_figures::signoff_values [write_case figures_unknown.csv "row,where,value,unit,netlist\ngain_guess,tt,257,mV/pC,layout\n"] $rows tt
} -returnCodes error -match glob -result {*row gain_guess is not in the configuration}

test figures-signoff-no-corner {a table without the corner fails} -body {
    ortho::tile_figures::signoff_values [file join $figure_cases values.csv] $rows ss_hot
} -returnCodes error -match glob -result {*holds no row at ss_hot}

test figures-linearity-rows {the committed runs agree figure by figure} -body {
    set signoff [ortho::tile_figures::signoff_values [file join $figure_cases values.csv] $rows tt]
    set plain [ortho::runs::figures $figure_cases plain.post]
    lmap row [ortho::tile_figures::linearity_rows $signoff $plain] {list [dict get $row figure] [dict get $row units] [dict get $row pass]}
} -result {{nonlinearity_pct 0 1} {gain_mv_per_pc 0 1} {zero_vd_v 0 1}}

test figures-plain-garbled {a post output with a figure that is no number fails} -body {
    ortho::runs::figures $figure_cases plain_garbled.post
} -returnCodes error -match glob -result {*gain_mv_per_pc = 'nan' is not a number}

test figures-plain-missing {a missing post output fails} -body {
    ortho::runs::figures $figure_cases absent.post
} -returnCodes error -match glob -result {couldn't open *absent.post*}

test figures-linearity-missing-figure {a figure that one run lacks fails} -body {
    set signoff [ortho::tile_figures::signoff_values [file join $figure_cases values.csv] $rows tt]
    ortho::tile_figures::linearity_rows $signoff {nonlinearity_pct 0.001157 gain_mv_per_pc 257.001680}
} -returnCodes error -result {the plain run's post script printed no zero_vd_v}

# DRAWN CF
test figures-spice-numbers {SPICE numbers with and without a scale} -body {
    lmap text {25.36u 0.10324m 7e-6 1meg 10f 2} {format %.6g [ortho::tile_figures::spice_number $text]}
} -result {2.536e-05 0.00010324 7e-06 1e+06 1e-14 2}

test figures-spice-number-garbled {a size with an unknown scale fails} -body {
    ortho::tile_figures::spice_number 25.36x
} -returnCodes error -result {'25.36x' is not a SPICE number}

test figures-cmim-devices {cap_cmim devices with their plates and sizes in um, continuation lines joined} -body {
    set devices [ortho::tile_figures::cmim_devices [ortho::params::read_text [file join $figure_cases integrator.spice] netlist]]
    list [llength $devices] [lindex $devices 1] [format %.2f [dict get [lindex $devices 4] w]]
} -result {7 {name x1 plus vg_p minus out_n l 20.0 w 20.0} 100.00}

test figures-cmim-no-size {a cap_cmim without its width fails} -body {
    ortho::tile_figures::cmim_devices ".subckt integrator a b\nX0 a b cap_cmim l=20u\n.ends\n"
} -returnCodes error -result {cap_cmim x0 has no w}

test figures-cmim-no-integrator {a netlist without the integrator fails} -body {
    ortho::tile_figures::cmim_devices ".subckt ota a b\nX0 a b cap_cmim l=20u w=20u\n.ends\n"
} -returnCodes error -result {the extracted netlist has no .subckt integrator}

test figures-drawn-cf {each Cf from the devices between its plates, either way round, the shorted strip left out} -body {
    set devices [ortho::tile_figures::cmim_devices [ortho::params::read_text [file join $figure_cases integrator.spice] netlist]]
    set drawn [ortho::tile_figures::drawn_cf $devices 1.5e-15 40e-18]
    # b: three of 20 x 20; a: 20 x 20 and 10 x 40
    list [dict get $drawn shorted] [dict get $drawn b units] [format %.4g [dict get $drawn b cf]] \
        [dict get $drawn a units] [format %.1f [dict get $drawn a area_um2]] [format %.4g [dict get $drawn a cf]]
} -result {1 3 1.81e-12 2 800.0 1.207e-12}

test figures-drawn-cf-missing-side {a Cf without devices fails} -body {
    ortho::tile_figures::drawn_cf {{name x0 plus vg_p minus out_n l 20.0 w 20.0}} 1.5e-15 40e-18
} -returnCodes error -match glob -result {no cap_cmim between vg_n and out_p*}

test figures-wiring-between {wiring capacitance between two nets, either way round} -body {
    set text [ortho::params::read_text [file join $figure_cases integrator.spice] netlist]
    list [format %.3g [ortho::tile_figures::wiring_between $text vg_p out_n]] \
        [format %.3g [ortho::tile_figures::wiring_between $text out_p vg_n]]
} -result {1.25e-14 1e-15}

test figures-kit-cmim {area and perimeter terms of the kit's cap_cmim, an expression evaluated} -body {
    set kit [file join $figure_cases kit]
    list [ortho::tile_figures::kit_cmim $kit typ] [format %.4g [dict get [ortho::tile_figures::kit_cmim $kit wcs] area]]
} -result {{area 1.5e-15 edge 4e-17} 1.65e-15}

test figures-kit-cmim-garbled {a cap_carea that is no number fails} -body {
    ortho::tile_figures::kit_cmim [file join $figure_cases kit_garbled] typ
} -returnCodes error -match glob -result {*cap_carea = '1.5E-15\*cap_scale' in cap_typ is not a positive number}

test figures-kit-cmim-no-perimeter {a cmim model without CJSW fails} -body {
    set kit [file join $scratch figures_kit]
    file mkdir $kit
    file copy -force [file join $figure_cases kit cornerCAP.lib] [file join $figure_cases kit_garbled capacitors_mod.lib] $kit
    ortho::tile_figures::kit_cmim $kit typ
} -returnCodes error -match glob -result {*cmim_core has no CJSW that is a positive number}

test figures-kit-cmim-no-corner {a cap corner the kit lacks fails} -body {
    ortho::tile_figures::kit_cmim [file join $figure_cases kit] bcs
} -returnCodes error -match glob -result {*has no library cap_bcs}

test figures-kit-cmim-missing {missing model files fail} -body {
    ortho::tile_figures::kit_cmim [file join $figure_cases absent] typ
} -returnCodes error -match glob -result {the kit's capacitor corners */cornerCAP.lib does not exist}

# HAND FIGURE
test figures-shares {each pre-charge switch against 1/gm1 on its own side} -body {
    set shares [ortho::tile_figures::shares {gm1 1e-3 ron {preset_low 1000.0 preset_high 3000.0}}]
    list [format %.3f [dict get $shares a]] [format %.3f [dict get $shares b]]
} -result {0.750 0.500}

test figures-shares-missing {a sizing without gm1 fails} -body {
    ortho::tile_figures::shares {ron {preset_low 1000.0 preset_high 3000.0}}
} -returnCodes error -result {the sizing predicts no gm1 at tt}

test figures-reset-ktc {kT/C of two equal halves, and of unequal sides} -body {
    # sqrt(k 300.15 K / 7.75 pF) = 23.12 uV, sqrt(1.5) times that with b doubled
    list [format %.4g [ortho::tile_figures::reset_ktc {a {cf 7.75e-12} b {cf 7.75e-12}} {a 0.5 b 0.5} 300.15]] \
        [format %.4g [ortho::tile_figures::reset_ktc {a {cf 7.75e-12} b {cf 15.5e-12}} {a 1.0 b 1.0} 300.15]]
} -result {2.312e-05 2.832e-05}

test figures-hand-limits {the run within 20 % of the hand figure passes, just past either side fails} -body {
    lmap measured {1.1999 1.2001 0.8001 0.7999} {dict get [ortho::tile_figures::against_hand $measured 1.0] pass}
} -result {1 0 1 0}

test figures-hand-planted {a factor of 2 in power either way fails} -body {
    lmap measured [list [expr {1.07 * sqrt(2.0)}] [expr {1.07 / sqrt(2.0)}]] {dict get [ortho::tile_figures::against_hand $measured 1.0] pass}
} -result {0 0}

test figures-hand-garbled {a run figure that is no number fails} -body {
    ortho::tile_figures::against_hand nan 2.25e-5
} -returnCodes error -result {'nan' is not a positive figure to compare}

# DECK AGAINST NETLIST
set small_integrator {
.subckt integrator vdd vss in_p in_n out_p out_n vocm ibias vrst_p vrst_n rst trk cm1 cm2
X0 vg_p ron vrst_p vss sg13_hv_nmos w=2u l=0.45u
X1 vg_n ron_b vrst_n vdd sg13_hv_pmos w=2u l=0.4u
X2 vrst_n ron_b vg_n vdd sg13_hv_pmos w=2u l=0.4u
X3 vg_p out_n cap_cmim l=20u w=20u
.ends
}

proc small_groups {text} {
    dict get [ortho::noise::netlist_groups $text] groups
}

test figures-deck-groups {a deck matches the netlist it was written from} -body {
    set groups [small_groups $small_integrator]
    ortho::noise::check_deck_groups [ortho::noise::deck $groups small.spice] $groups deck.sp small.spice
    llength [ortho::noise::deck_groups [ortho::noise::deck $groups small.spice]]
} -result 3

test figures-deck-other-netlist {a deck run on a netlist of other groups fails} -body {
    set groups [small_groups $small_integrator]
    set other [small_groups [string map {{X2 vrst_n ron_b vg_n} {X2 vg_n ron_b vrst_n}} $small_integrator]]
    ortho::noise::check_deck_groups [ortho::noise::deck $groups small.spice] $other deck.sp other.spice
} -returnCodes error -result {deck.sp holds 3 noise groups, other.spice 2: it was written from another netlist}

test figures-deck-renamed {a deck whose group differs in a net fails} -body {
    set groups [small_groups $small_integrator]
    set other [small_groups [string map {{X0 vg_p ron vrst_p} {X0 vg_p ron vrst_n}} $small_integrator]]
    ortho::noise::check_deck_groups [ortho::noise::deck $groups small.spice] $other deck.sp other.spice
} -returnCodes error -match glob -result {deck.sp has group 'x: 1 x sg13_hv_nmos, drain xdut.vg_p, gate xdut.ron, source vrst_p' where other.spice has *}

test figures-keep-channels {the groups whose channel joins a pair of nets keep their sources, either way round} -body {
    set groups [small_groups [string map {{X3 vg_p out_n cap_cmim} {X3 vg_p vg_p out_n vss sg13_hv_nmos}} $small_integrator]]
    list [ortho::noise::keep_settings $groups {} {{xdut.vg_n vrst_n}}] \
        [ortho::noise::keep_settings $groups {} {{vrst_p xdut.vg_p} {xdut.vg_n vrst_n}}]
} -result {{use1 0 use4 0} {use4 0}}

test figures-keep-no-channel {a pair of nets that no group joins fails} -body {
    ortho::noise::keep_settings [small_groups $small_integrator] {} {{xdut.vg_p vrst_n}}
} -returnCodes error -result {the integrator netlist has no device group between xdut.vg_p and vrst_n}

# THE FORM ON THE TILE
# A tree with the project's lib, limits and noise bench, and run.tcl, so that the
# form fails before any run
proc form_tree {netlist} {
    set tree [file join $::scratch figures_tree]
    file delete -force $tree
    file mkdir [file join $tree benches checks] [file join $tree signoff] [file join $tree build extracted]
    file copy [file join $::root benches checks run.tcl] [file join $tree benches checks]
    file copy [file join $::root benches noise.sp] [file join $tree benches]
    file copy [file join $::root signoff integrator.limits.toml] [file join $tree signoff]
    file link -symbolic [file join $tree lib] [file join $::root lib]
    if {$netlist ne ""} {
        set channel [open [file join $tree build extracted integrator.spice] w]
        puts $channel $netlist
        close $channel
    }
    return $tree
}

test figures-form-no-extraction {ktc_tile without the tile's extraction fails} -body {
    set tree [form_tree ""]
    lassign [run [info nameofexecutable] [file join $tree benches checks run.tcl] ktc_tile@tt] status output
    list $status [string match "checks: */build/extracted/integrator.spice is missing (signoff extract*" $output]
} -result {1 1}

test figures-form-other-netlist {ktc_tile on a netlist that the noise bench was not written from fails} -body {
    set tree [form_tree $small_integrator]
    lassign [run [info nameofexecutable] [file join $tree benches checks run.tcl] ktc_tile@tt] status output
    list $status [string match "checks: *noise.sp holds * noise groups, *integrator.spice 3: it was written from another netlist" $output]
} -result {1 1}

cleanupTests
