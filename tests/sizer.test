source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::sizer

set sizer [file join $root bin ortho-sizer]
set spec_file [file join $root spec integrator.tcl]
set limits_file [file join $root signoff integrator.limits.toml]
set tables [file join $root build tables]
set ortho::sizer::tables_folder $tables

proc spec_text {} {
    return [ortho::params::read_text $::spec_file "specification file"]
}

# A copy of the specification with one line replaced
proc spec_case {name pattern replacement} {
    set text [spec_text]
    set changed [regsub -line $pattern $text $replacement text]
    if {$changed != 1} {
        error "spec_case $name: '$pattern' matched $changed lines"
    }
    return [write_case $name.tcl $text]
}

set corner {name tt process tt vdd 3.3 temp 27 cap typ qfs 7.75e-12 cload 1e-12 csrc 1e-12
    tgate 440e-9 thold 1e-6 treset 500e-9}

# SPECIFICATION FILE
test spec-reads {the project's specification reads} -body {
    set spec [ortho::sizer::read_spec $spec_file]
    list [dict get $spec ibias] [dict get $spec roles pair device] [dict size [dict get $spec margins]]
} -result {10e-6 sg13_hv_pmos 9}

test spec-missing {a missing file fails and names it} -body {
    ortho::sizer::read_spec [file join $scratch nospec.tcl]
} -returnCodes error -match glob -result {specification file */nospec.tcl does not exist}

test spec-garbled {a file that is not Tcl fails} -body {
    ortho::sizer::read_spec [file join $cases spec_garbled.tcl]
} -returnCodes error -match glob -result {specification file */spec_garbled.tcl: missing close-brace}

test spec-unknown-choice {a misspelt choice fails} -body {
    ortho::sizer::read_spec [spec_case unknown {^set ibias 10e-6} "set ibias 10e-6\nset ibais 5e-6"]
} -returnCodes error -match glob -result {*unknown choice 'ibais'*}

test spec-missing-choice {a choice left out fails} -body {
    ortho::sizer::read_spec [spec_case missing {^set cf .*$} ""]
} -returnCodes error -match glob -result {*choice 'cf' is missing}

test spec-not-number {a word where a number belongs fails} -body {
    ortho::sizer::read_spec [spec_case word {^set ibias .*$} "set ibias ten"]
} -returnCodes error -match glob -result {*ibias 'ten' is not a number}

test spec-role-device {a role of the wrong device type fails} -body {
    ortho::sizer::read_spec [spec_case device {^    sink    \{device sg13_hv_nmos} "    sink    \{device sg13_hv_pmos"]
} -returnCodes error -match glob -result {*role sink must be a sg13_hv_nmos*}

test spec-gm-id-range {a gm/ID past 25 S/A fails} -body {
    ortho::sizer::read_spec [spec_case gmid {gm_id \{8 10 12 14 16 18 20\}\}$} "gm_id \{8 10 12 14 16 18 26\}\}"]
} -returnCodes error -match glob -result {*gm/ID 26 S/A is outside 4 to 25 S/A}

test spec-kit {a device outside the kit fails} -body {
    ortho::sizer::read_spec [spec_case kit {^set input_device .*$} "set input_device nokit_pmos"]
} -returnCodes error -match glob -result {*input_device 'nokit_pmos' is not sg13_hv_nmos or sg13_hv_pmos}

test spec-margin-missing {a row without its margin fails} -body {
    ortho::sizer::read_spec [spec_case margin {^    dc_gain           1.1$} ""]
} -returnCodes error -match glob -result {*margin 'dc_gain' is missing*}

test spec-switch-ratio-past {a switch ratio just past 50 fails} -body {
    ortho::sizer::read_spec [spec_case ratio {^set switch_ratio .*$} "set switch_ratio 50.1"]
} -returnCodes error -match glob -result {*switch_ratio 50.1 is outside 2 to 50}

test spec-divider-past {a CMFB divider just past 0.9 fails} -body {
    ortho::sizer::read_spec [spec_case divider {^set cmfb_divider .*$} "set cmfb_divider 0.91"]
} -returnCodes error -match glob -result {*cmfb_divider 0.91 is outside 0.02 to 0.9}

test spec-preset-match-past {a pre-charge match just past 1 fails} -body {
    ortho::sizer::read_spec [spec_case match {^set preset_match .*$} "set preset_match 1.01"]
} -returnCodes error -match glob -result {*preset_match 1.01 is outside 0.01 to 1.0}

test spec-cap-sides-garbled {a sensing-capacitor side that is no number fails} -body {
    ortho::sizer::read_spec [spec_case sides {^set cmfb_cap_sides .*$} "set cmfb_cap_sides {4 five 6}"]
} -returnCodes error -match glob -result {*cmfb_cap_sides*}

# OUTPUT CURRENT
# The pulse carries qfs in 200 ns, 38.75 uA, and the load adds cload/Cf of it;
# with the 25 % margin each side must give 38.75 * (1 + 1/7.75) * 1.25 = 54.6875 uA.
set spec [ortho::sizer::read_spec $spec_file]
set need 54.6875e-6
foreach {name tail branch verdict} [list \
    branch-inside [expr {4 * $need}] [expr {1.001 * $need}] 1 \
    branch-past   [expr {4 * $need}] [expr {0.999 * $need}] 0 \
    tail-inside   [expr {2.002 * $need}] [expr {4 * $need}] 1 \
    tail-past     [expr {1.998 * $need}] [expr {4 * $need}] 0] {
    test output-current-$name "the output current check at 0.1 % either side ($name)" -body {
        lassign [ortho::sizer::output_current [dict create currents [dict create tail $tail branch $branch]] \
            $spec $corner] available needed
        list [format %.4f [expr {$needed * 1e6}]] [expr {$available >= $needed}]
    } -result [list 54.6875 $verdict]
}

test output-current-least {the smaller of tail/2 and branch is taken, in both orders} -body {
    set one [ortho::sizer::output_current {currents {tail 100e-6 branch 70e-6}} $spec $corner]
    set two [ortho::sizer::output_current {currents {tail 140e-6 branch 50e-6}} $spec $corner]
    list [lindex $one 0] [lindex $two 0]
} -result {5e-5 5e-5}

# LEAST AREA
test least-area-order {the least area comes first whichever is found first} -body {
    set first [ortho::sizer::keep_least {} 1200.0 big 5]
    set first [ortho::sizer::keep_least $first 800.0 small 5]
    set second [ortho::sizer::keep_least {} 800.0 small 5]
    set second [ortho::sizer::keep_least $second 1200.0 big 5]
    list [lindex $first 0 1] [lindex $second 0 1]
} -result {small small}

test least-area-count {only the given number is kept} -body {
    set best {}
    foreach area {5 3 9 1 7} {
        set best [ortho::sizer::keep_least $best $area design$area 3]
    }
    lmap item $best {lindex $item 0}
} -result {1 3 5}

test pareto-order {an option beaten in area and score is dropped, in both orders} -body {
    set small [dict create l 1 area 100.0 score {1.0 2.0}]
    set large [dict create l 2 area 200.0 score {1.5 2.5}]
    list [lmap option [ortho::sizer::pareto [list $small $large] 8] {dict get $option l}] \
        [lmap option [ortho::sizer::pareto [list $large $small] 8] {dict get $option l}]
} -result {1 1}

test pareto-keeps-trade {an option better in one score stays} -body {
    set small [dict create l 1 area 100.0 score {1.0 2.0}]
    set large [dict create l 2 area 200.0 score {0.5 2.5}]
    lmap option [ortho::sizer::pareto [list $large $small] 8] {dict get $option l}
} -result {1 2}

# A front of five, each later one larger and of more gm/gds, so none beats another
proc option_row {l gm_gds area} {
    return [dict create l $l gm_id 10 area $area gm_gds $gm_gds score [list [expr {-$gm_gds}] 0.0]]
}
set spread_front [list [option_row 0.5 40.0 100.0] [option_row 3.0 60.0 200.0] [option_row 1.0 80.0 300.0] \
    [option_row 2.0 120.0 400.0] [option_row 1.5 90.0 500.0]]

test pareto-keeps-gain {thinned to two, the longest L and the highest gm/gds stay, in either order} -body {
    # a falling gm/gds past 400 um2 is beaten, so 1.5 um must go
    list [lmap option [ortho::sizer::pareto $spread_front 2] {dict get $option l}] \
        [lmap option [ortho::sizer::pareto [lreverse $spread_front] 2] {dict get $option l}]
} -result {{0.5 3.0 2.0} {0.5 3.0 2.0}}

test pareto-whole-front {a count of 0 keeps the whole front} -body {
    lmap option [ortho::sizer::pareto $spread_front 0] {dict get $option l}
} -result {0.5 3.0 1.0 2.0}

test pareto-ties {of two options at the longest L the one of more gm/gds stays, in either order} -body {
    set options [list [option_row 0.5 40.0 100.0] [option_row 0.6 45.0 150.0] [option_row 0.8 50.0 200.0] \
        [dict create l 5.0 gm_id 12 area 300.0 gm_gds 75.0 score {-75.0 2.0}] \
        [dict create l 5.0 gm_id 8 area 320.0 gm_gds 70.0 score {-70.0 1.0}]]
    list [lmap option [ortho::sizer::pareto $options 2] {dict get $option gm_id}] \
        [lmap option [ortho::sizer::pareto [lreverse $options] 2] {dict get $option gm_id}]
} -result {{10 12 8} {10 12 8}}

test pareto-garbled {thinning options without gm/gds fails} -body {
    set options [lmap option $spread_front {dict remove $option gm_gds}]
    ortho::sizer::pareto $options 2
} -returnCodes error -match glob -result {role option without a numeric gm_gds: *}

# BINDING ROWS
test binding-rows {a floor binds below its need, a ceiling above it, a role without options always} -body {
    set closest [dict create dc_gain {69.0 69.9} area {30000.0 38000.0} supply_current {0.9 0.88} \
        diff_phase_margin {61.0 61.0} headroom_tail {}]
    ortho::sizer::binding_rows $closest
} -result {{dc_gain 69.0 69.9} {supply_current 0.9 0.88} {headroom_tail {} {}}}

test record-keeps-best {the best value and its candidate stay whichever comes first} -body {
    set one [dict create]
    ortho::sizer::record one dc_gain 70.0 72.0 max first
    ortho::sizer::record one dc_gain 71.0 72.0 max second
    set two [dict create]
    ortho::sizer::record two dc_gain 71.0 72.0 max second
    ortho::sizer::record two dc_gain 70.0 72.0 max first
    ortho::sizer::record two dc_gain nan 72.0 max third
    list [dict get $one dc_gain] [dict get $two dc_gain]
} -result {{71.0 72.0 second} {71.0 72.0 second}}

foreach {name closest expected} {
    output  {output_current {5e-5 5.5e-5} dc_gain {60.0 69.9}} {{} {output current}}
    supply  {supply_current {0.95 0.88} area {50000.0 38000.0}} {{} {output current}}
    phase   {diff_phase_margin {55.0 61.0}} {cascn {a phase margin}}
    area    {area {39000.0 38000.0}} {{} {the area row}}
    room    {headroom_sink {}} {sink {headroom at 3.0 V}}
} {
    test limiting-$name "the role and bound of a binding $name row" -body {
        ortho::sizer::limiting $spec {} $closest {}
    } -result $expected
}

# WORST CORNER
proc corner_set {name gain margin nonlinearity noise} {
    return [list [dict create corner $name gain_db $gain diff_pm_deg $margin nonlinearity_pct $nonlinearity \
        hold_noise_mv $noise] $::corner]
}
set limits [ortho::sizer::read_limits $limits_file]
set trial {currents {pair 80e-6 branch 60e-6 tail 160e-6 sink 140e-6}}
foreach {order sets} [list \
    forward [list [corner_set tt 72.0 70.0 0.01 0.1] [corner_set ss_hot 66.0 60.0 0.03 0.3]] \
    backward [list [corner_set ss_hot 66.0 60.0 0.03 0.3] [corner_set tt 72.0 70.0 0.01 0.1]]] {
    test rows-worst-$order "each row takes its worst corner ($order)" -body {
        lmap row [ortho::sizer::rows_of $trial $spec [dict get $limits bounds] $sets] {
            list [lindex $row 0] [format %.4g [lindex $row 1]] [lindex $row 3]
        }
    } -result {{supply_current 0.33 1} {output_current 6e-05 1} {dc_gain 66 0} {diff_phase_margin 60 0} {nonlinearity 0.03 1} {hold_noise 0.3 1}}
}

test rows-gain-margin {dc_gain needs its limit plus the 1.1 dB margin} -body {
    set rows [ortho::sizer::rows_of $trial $spec [dict get $limits bounds] [list [corner_set tt 67.11 70 0.01 0.1]]]
    set below [ortho::sizer::rows_of $trial $spec [dict get $limits bounds] [list [corner_set tt 67.09 70 0.01 0.1]]]
    list [lindex $rows 2 3] [lindex $below 2 3]
} -result {1 0}

foreach {order values} {forward {70.0 60.0} backward {60.0 70.0}} {
    test worst-row-min-$order "a min row takes the least value ($order)" -body {
        ortho::sizer::worst_row diff_phase_margin $values min 60.0
    } -result {diff_phase_margin 60.0 60.0 1}
    test worst-row-max-$order "a max row takes the greatest value ($order)" -body {
        ortho::sizer::worst_row reset_residue $values max 70.0
    } -result {reset_residue 70.0 70.0 1}
}

test worst-row-past {a value just past the need fails, in either sense} -body {
    list [lindex [ortho::sizer::worst_row dc_gain {68.999 70} min 69.0] 3] \
        [lindex [ortho::sizer::worst_row reset_residue {50.001 1} max 50.0] 3]
} -result {0 0}

test worst-row-empty {a row without values fails} -body {
    ortho::sizer::worst_row dc_gain {} min 69.0
} -returnCodes error -result {row dc_gain has no values}

test worst-row-garbled {a value that is not a number fails} -body {
    ortho::sizer::worst_row dc_gain {70 nan} min 69.0
} -returnCodes error -result {row dc_gain: 'nan' is not a number}

test worst-row-sense {a sense other than min or max fails} -body {
    ortho::sizer::worst_row dc_gain {70} least 69.0
} -returnCodes error -result {row dc_gain: sense 'least' is not min or max}

# HAND CALCULATIONS
test hand-phase-margin {crossover at the pole gives 45 degrees} -body {
    format %.6f [ortho::sizer::phase_margin 1e-3 0.5 1e-12 5e8]
} -result 45.000000

test hand-side-gain {the cascoded gain against the textbook product} -body {
    # gm 1 mS, shunt 1/(10+10 uS) = 50 kohm, cascode gm 1 mS, no gmb, gds 10 uS, PMOS side ideal:
    # down = 100k + 50k (1 + 100) = 5.15 Mohm, the cascode input 100k/101 = 990 ohm,
    # Gm = 1m * 50k / (50k + 990) = 0.98058 mS, gain 5050.
    set pair {gm 1e-3 gds 10e-6}
    set sink {gds 10e-6}
    set cascn {gm 1e-3 gmb 0 gds 10e-6}
    set cascp {gm 1.0 gmb 0 gds 1e-12}
    set source {gds 1e-12}
    lassign [ortho::sizer::side_gain $pair $sink $cascn $cascp $source] gain rout gm
    list [format %.0f $gain] [format %.4g $rout] [format %.5g $gm]
} -result {5050 5.15e+06 0.00098058}

test hand-nonlinearity {1/A linear in the output bends the error as its square} -body {
    # 1/A = a + b x over x in -1..1 gives an error (a x + b x^2 / 2) / beta. Over nine
    # charges the line through x^2 is its mean, 0.41667, so the largest distance is
    # 0.58333 b / (2 beta), in percent of 2 V: 100 * 1.25e-4 * 0.58333 / 2 = 0.0036458 %.
    set a 1e-3
    set b 2e-4
    set gains [lmap x {-1 0 1} {expr {1.0 / ($a + $b * $x)}}]
    format %.6f [ortho::sizer::nonlinearity {-1.0 0.0 1.0} $gains 0.8]
} -result 0.003646

test hand-nonlinearity-flat {a gain that does not change gives no nonlinearity} -body {
    expr {[ortho::sizer::nonlinearity {-1.0 0.1 1.22} {3000 3000 3000} 0.86] < 1e-12}
} -result 1

test hand-hold-noise {white noise over the pi/2 bandwidth against a hand figure} -body {
    # 1e-16 V2/Hz, gm 1 mS, beta 1, 1 pF: bandwidth 159.15 MHz, noise bandwidth 250 MHz,
    # 2.5e-8 V2, 158.1 uV
    format %.4g [ortho::sizer::hold_noise 1e-16 0.0 1e-3 1.0 1e-12 1e5]
} -result 0.0001581

test hand-hold-noise-band {a bandwidth under the frame rate fails} -body {
    ortho::sizer::hold_noise 1e-16 0.0 1e-9 1.0 1e-12 1e5
} -returnCodes error -match glob -result {closed-loop bandwidth * Hz lies below the frame rate}

test line-residual-straight {points on a line have no residual} -body {
    format %.9f [ortho::sizer::line_residual {0 1 2 3} {1 3 5 7}]
} -result 0.000000000

test hand-cf-area {Cf of 7.75 pF in eight units a side on a 4 x 4 array} -body {
    # units of 25.36 um, 0.6 um apart in a row and 1.8 um between rows, with
    # 3.54 um of strip and Metal5 on every side
    format %.1f [ortho::sizer::cf_area $spec]
} -result [format %.1f [expr {(4 * 25.36 + 3 * 0.6 + 2 * 3.54) * (4 * 25.36 + 3 * 1.8 + 2 * 3.54)}]]

test hand-row-area {a row's area lies within 0.5 % of both drawn input pairs} -body {
    list [expr {abs(2 * [ortho::sizer::row_area 8 1.0] / 706.46 - 1) < 0.005}] \
        [expr {abs(2 * [ortho::sizer::row_area 24 0.5] / 1230.1 - 1) < 0.005}]
} -result {1 1}

# CURVES
set points {{gm_id 5.0 id_w 10.0 vgs 1.0} {gm_id 10.0 id_w 1.0 vgs 0.8} {gm_id 15.0 id_w 0.1 vgs 0.7}}

test along-rising {a gm/ID between samples mixes them, density in log} -body {
    set at [ortho::sizer::along $points gm_id 7.5]
    list [dict get $at vgs] [format %.4f [dict get $at id_w]]
} -result {0.9 3.1623}

test along-falling {a density between samples finds its gm/ID in log, in both directions of the search} -body {
    list [dict get [ortho::sizer::along $points id_w [expr {sqrt(10.0)}]] gm_id] \
        [dict get [ortho::sizer::along $points vgs 0.75] gm_id]
} -result {7.5 12.5}

test along-off {a value off either end of the curve gives nothing} -body {
    list [ortho::sizer::along $points gm_id 4.9] [ortho::sizer::along $points id_w 11.0] \
        [ortho::sizer::along $points vgs 0.69]
} -result {{} {} {}}

# LIMITS FILE
test limits-missing-row {a limits file without a row the sizer needs fails} -body {
    set text [ortho::params::read_text $limits_file "limits file"]
    regsub {name = "dc_gain"} $text {name = "dc_gain_renamed"} text
    ortho::sizer::read_limits [write_case norow.toml $text]
} -returnCodes error -match glob -result {*row dc_gain is missing}

# SIZING FILE
test sizing-missing {a missing sizing file fails} -body {
    ortho::sizer::read_sizing [file join $scratch nosizing.tcl]
} -returnCodes error -match glob -result {sizing file * does not exist}

test sizing-garbled {a sizing file without its bias fails} -body {
    ortho::sizer::read_sizing [write_case nobias.tcl "set currents {}\nset roles {}\n"]
} -returnCodes error -match glob -result {*'cmfb_fingers' is missing*}

# THE SIZING
# One full run on the built tables, shared by the tests below. A sizing that
# fails is caught so that the tests which do not need it still run.
set sizing_failure ""
if {[file exists [file join $tables sg13_hv_pmos_ff_cold.tab]]} {
    set started [clock milliseconds]
    if {[catch {ortho::sizer::size $spec $limits} sized]} {
        set sizing_failure $sized
        set sized ""
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
} else {
    set sizing_failure "no device tables in $tables"
    set sized ""
}

# The design of build/integrator/sizing.tcl, its bias drawn and its nodes solved
proc sizing_design {} {
    return [ortho::sizer::read_sizing [file join $::root build integrator sizing.tcl]]
}

test sized-runs {the shared sizing finds a design} -body {
    set sizing_failure
} -result {}

test sized-count {the search evaluates fewer candidates than its bound} -body {
    set evaluated [dict get $sized evaluated]
    list [expr {[dict get $evaluated role_options] <= 4000}] [expr {[dict get $evaluated joint] <= 2500}]
} -result {1 1}

test sized-cache {a second sizing in the process builds no role options and finds the same design} -body {
    set again [ortho::sizer::size $spec $limits]
    list [dict get $again evaluated role_options] [expr {[dict get $again evaluated cached] > 0}] \
        [expr {[dict get $again design roles] eq [dict get $sized design roles]}]
} -result {0 1 1}

test sized-rows {the chosen design meets every row with its margin} -body {
    lmap row [dict get $sized rows] {list [lindex $row 0] [lindex $row 3]}
} -result {{supply_current 1} {output_current 1} {area 1} {dc_gain 1} {diff_phase_margin 1} {nonlinearity 1} {hold_noise 1}}

test sized-round-trip {the sizing file reads back to the same design} -body {
    set text [ortho::sizer::sizing_text $sized {integrator.tcl integrator.limits.toml}]
    set design [ortho::sizer::read_sizing [write_case sizing.tcl $text]]
    list [expr {[dict get $design roles] eq [dict get $sized design roles]}] \
        [lsort [dict keys [dict get $design predicted]]]
} -result {1 {ff_cold ss_hot tt}}

test sized-pair-plan {the pair's fingers split into two mirrored rows} -body {
    expr {[dict get $sized design roles pair fingers] % 4}
} -result 0

test sized-half {the W/2 gain is predicted at every corner and lies below the full gain} -body {
    set lower 1
    foreach item [dict get $sized sets] {
        set figures [lindex $item 0]
        set half [dict get [dict get $sized half_gain] [dict get $figures corner]]
        if {!($half < [dict get $figures gain_db])} {
            set lower 0
        }
    }
    list [llength [dict get $sized half_gain]] $lower
} -result {6 1}

test tail-room {the least-area tail that fits under the pair at 3.0 V is taken} -body {
    set pair {l 1.0 fingers 52}
    set tails {{name small area 100.0 vdsat 0.9} {name large area 200.0 vdsat 0.2} {name larger area 300.0 vdsat 0.1}}
    list [dict get [ortho::sizer::tail_for $spec [dict get $limits corners] $pair $tails 80e-6] name] \
        [ortho::sizer::tail_for $spec [dict get $limits corners] $pair [lrange $tails 0 0] 80e-6]
} -result {large {}}

test gate-diode-unreachable {a gate voltage no diode of the lengths reaches fails} -body {
    ortho::sizer::gate_diode sg13_hv_nmos 3.25 10e-6 {1.0 2}
} -returnCodes error -match glob -result {no sg13_hv_nmos diode of L 1.0, 2 um reaches 3.250 V at 1e-05 A}

test gate-diode-exact {the gate voltage of one finger at L 3 um gives back that diode} -body {
    set points [ortho::sizer::curve sg13_hv_nmos tt 3 1.2 0]
    set vgs [dict get [ortho::sizer::by_density $points [expr {10e-6 / 2e-6}]] vgs]
    ortho::sizer::gate_diode sg13_hv_nmos $vgs 10e-6 {3}
} -result {device sg13_hv_nmos l 3 fingers 1}

test gate-diode-order {of two lengths within 30 mV the closer diode is taken, in either order} -body {
    # At 0.87 V one finger at L 0.8 um lands 1 mV off and three at L 2 um 14 mV off.
    list [ortho::sizer::gate_diode sg13_hv_nmos 0.87 10e-6 {2 0.8}] [ortho::sizer::gate_diode sg13_hv_nmos 0.87 10e-6 {0.8 2}]
} -result {{device sg13_hv_nmos l 0.8 fingers 1} {device sg13_hv_nmos l 0.8 fingers 1}}

test gate-diode-miss {a diode that lands more than 30 mV off its gate voltage fails} -body {
    ortho::sizer::gate_diode sg13_hv_nmos 1.1 10e-6 {1.0 2 3}
} -returnCodes error -result {the best sg13_hv_nmos cascode gate diode misses 1.100 V by 45 mV}

test gate-diode-miss-edge {a diode 25 mV under its gate voltage is kept, one 35 mV under fails} -body {
    # Above the gate voltage of one finger the diode keeps that finger, so it
    # falls short by the whole difference.
    set points [ortho::sizer::curve sg13_hv_nmos tt 2 1.0 0]
    set vgs [dict get [ortho::sizer::by_density $points [expr {10e-6 / 2e-6}]] vgs]
    list [ortho::sizer::gate_diode sg13_hv_nmos [expr {$vgs + 0.025}] 10e-6 {2}] \
        [catch {ortho::sizer::gate_diode sg13_hv_nmos [expr {$vgs + 0.035}] 10e-6 {2}} message] $message
} -match glob -result {{device sg13_hv_nmos l 2 fingers 1} 1 {the best sg13_hv_nmos cascode gate diode misses * V by 3? mV}}

# BIAS ERRORS
test diode-off-curve {a diode whose current lies off its curve fails and names it} -body {
    ortho::sizer::diode_vgs sg13_hv_nmos tt 1.0 1 1e-2
} -returnCodes error -result {a sg13_hv_nmos diode of 1 fingers at L 1.0 um leaves its curve at tt}

test diode-off-curve-low {a diode whose current lies below its curve fails and names it} -body {
    ortho::sizer::diode_vgs sg13_hv_pmos tt 1.0 1 1e-10
} -returnCodes error -result {a sg13_hv_pmos diode of 1 fingers at L 1.0 um leaves its curve at tt}

test diode-vgs-fixed-point {the gate voltage of a diode carries its current with the drain at that voltage, by the table lookup} -body {
    # 200 uA in one finger at L 0.45 um puts the gate 0.55 V above the first
    # guess of 0.9 V. The lookup interpolates the table by its own route and
    # lands within 1 % of the sizer's curve here.
    set faults {}
    foreach {kind l current} {sg13_hv_nmos 0.45 200e-6 sg13_hv_pmos 0.5 50e-6} {
        set vgs [ortho::sizer::diode_vgs $kind tt $l 1 $current]
        set path [ortho::lookup::table_path $tables $kind tt]
        set id [dict get [ortho::lookup::at $path $l $vgs 0 [ortho::tables::finger_width] vgs $vgs] id]
        set again [dict get [ortho::sizer::device $kind tt $l 1 $current $vgs 0] vgs]
        if {abs($id / $current - 1) > 0.03 || abs($again - $vgs) > 0.002} {
            lappend faults [format "%s: %.4f V carries %.4g A and gives back %.4f V" $kind $vgs $id $again]
        }
    }
    set faults
} -result {}

test mirror-off-curve {a mirror gate voltage off the curve fails and names it} -body {
    ortho::sizer::mirrored sg13_hv_pmos tt 0.5 4 3.4 1.0 0
} -returnCodes error -result {a sg13_hv_pmos mirror at L 0.5 um leaves its curve at tt, vgs 3.400 V}

test mirror-off-curve-low {a mirror gate voltage below the curve fails and names it} -body {
    ortho::sizer::mirrored sg13_hv_pmos tt 0.5 4 0.4 1.0 0
} -returnCodes error -result {a sg13_hv_pmos mirror at L 0.5 um leaves its curve at tt, vgs 0.400 V}

test mirror-curve-ends {5 mV inside either end of the curve gives a current, 5 mV outside fails} -body {
    set points [ortho::sizer::curve sg13_hv_pmos tt 0.5 1.0 0]
    set high [dict get [lindex $points 0] vgs]
    set low [dict get [lindex $points end] vgs]
    lmap vgs [list [expr {$high - 0.005}] [expr {$high + 0.005}] [expr {$low + 0.005}] [expr {$low - 0.005}]] {
        catch {ortho::sizer::mirrored sg13_hv_pmos tt 0.5 4 $vgs 1.0 0}
    }
} -result {0 1 0 1}

test corner-bias-pair-off {a pair that the solved bias drives off its curve fails} -body {
    set design [dict get $sized design]
    dict set design currents tail 0.5
    ortho::sizer::corner_bias $design $spec [lindex [dict get $limits corners] 0]
} -returnCodes error -result {input pair off its curve at tt while the bias is solved}

test corner-bias-diode-off {a bias diode driven off either end of its curve fails and names the diode} -body {
    set tt [lindex [dict get $limits corners] 0]
    set strong $spec
    dict set strong ibias 5e-3
    set weak [sizing_design]
    dict set weak bias devices cascn_diode fingers 100000
    list [catch {ortho::sizer::corner_bias [sizing_design] $strong $tt} message] $message \
        [catch {ortho::sizer::corner_bias $weak $spec $tt} message] $message
} -match glob -result {1 {a sg13_hv_nmos diode of * fingers at L * um leaves its curve at tt} 1 {a sg13_hv_nmos diode of 100000 fingers at L * um leaves its curve at tt}}

test corner-bias-cascode-off {a cascode that the solved bias drives off its curve fails and names the cascode} -body {
    lmap role {cascn cascp} {
        set design [sizing_design]
        dict set design roles $role fingers 100000
        list [catch {ortho::sizer::corner_bias $design $spec [lindex [dict get $limits corners] 0]} message] $message
    }
} -result {{1 {cascode cascn leaves its curve at tt while the bias is solved}} {1 {cascode cascp leaves its curve at tt while the bias is solved}}}

test corner-bias-nodes {a cascode that leaves its node under 20 mV fails, one finger wider it is kept} -body {
    lmap {role l fingers} {cascn 1.0 3 cascn 1.0 4 cascp 0.6 4 cascp 0.6 5} {
        set design [sizing_design]
        dict set design roles $role l $l
        dict set design roles $role fingers $fingers
        if {[catch {ortho::sizer::corner_bias $design $spec [lindex [dict get $limits corners] 0]} solved]} {
            set solved
        } else {
            list kept [expr {[dict get $solved fold] > 0.02 && [dict get $solved drop] > 0.02}]
        }
    }
} -result {{the folding node lies at 0.017 V at tt while the bias is solved, so the sink or cascn has no drain voltage} {kept 1} {the PMOS source drop lies at 0.019 V at tt while the bias is solved, so the source or cascp has no drain voltage} {kept 1}}

test judge-gate-diodes {a design whose cascode gates no diode can draw fails its headroom} -body {
    set design [dict get $sized design]
    dict set design nodes tt {1.2 0.3}
    lindex [ortho::sizer::judge $design $spec $limits] 0
} -match glob -result {{headroom {bias: no sg13_hv_nmos diode of L 0.5, * um reaches 2.* V at 1e-05 A} {} 0}}

test judge-gate-diodes-kept {a design whose cascode gate diodes can be drawn is judged on its rows} -body {
    lmap row [lindex [ortho::sizer::judge [sizing_design] $spec $limits] 0] {lindex $row 0}
} -result {supply_current output_current area dc_gain diff_phase_margin nonlinearity hold_noise}

test judge-gate-diodes-nodes {the same design is judged on its rows at a folding node of 0.42 V and refused at 1.2 V} -body {
    lmap fold {0.42 1.2} {
        set design [sizing_design]
        dict set design nodes tt [list $fold 0.37]
        set rows [lindex [ortho::sizer::judge $design $spec $limits] 0]
        expr {[lindex $rows 0 0] eq "headroom" ? [lindex $rows 0 1] : [llength $rows]}
    }
} -match glob -result {7 {bias: no sg13_hv_nmos diode of L * um reaches 2.* V at 1e-05 A}}

# DEVICE FORM
test device-form-caps {the schematic form takes the pre_layout=1 gate capacitances and leaves every other figure} -body {
    set faults {}
    foreach kind {sg13_hv_nmos sg13_hv_pmos} {
        set per_metre [ortho::sizer::by_density [ortho::sizer::curve $kind tt 0.5 1.0 0] [expr {20e-6 / 8e-6}]]
        set drawn [ortho::sizer::device $kind tt 0.5 4 20e-6 1.0 0 drawn]
        set schematic [ortho::sizer::device $kind tt 0.5 4 20e-6 1.0 0 schematic]
        foreach {figures key column} [list $drawn cgg cgg_w $drawn cgd cgd_w $schematic cgg cgg_sch_w $schematic cgd cgd_sch_w] {
            if {abs([dict get $figures $key] / ([dict get $per_metre $column] * 8e-6) - 1) > 1e-9} {
                lappend faults "$kind $key is not $column"
            }
        }
        if {[dict get $schematic cgg] < 1.1 * [dict get $drawn cgg]} {
            lappend faults "$kind cgg_sch_w lies within 10 % of cgg_w, so the forms are not told apart"
        }
        if {[dict remove $drawn cgg cgd] ne [dict remove $schematic cgg cgd]} {
            lappend faults "$kind figures other than cgg and cgd differ"
        }
        if {[ortho::sizer::device $kind tt 0.5 4 20e-6 1.0 0] ne $drawn} {
            lappend faults "$kind without a form is not drawn"
        }
    }
    set faults
} -result {}

test corner-figures-form {corner_figures passes its form to every device and the schematic input capacitance takes cgg_sch_w} -body {
    set tt [lindex [dict get $limits corners] 0]
    set drawn [ortho::sizer::corner_figures [sizing_design] $spec $tt]
    set schematic [ortho::sizer::corner_figures [sizing_design] $spec $tt schematic]
    set unchanged {}
    dict for {role device} [dict get $drawn devices] {
        set other [dict get $schematic devices $role]
        if {[dict get $other cgg] == [dict get $device cgg] || [dict get $other cgd] == [dict get $device cgd]} {
            lappend unchanged $role
        }
    }
    set pair [dict get $schematic devices pair]
    list $unchanged [expr {abs([dict get $schematic cin] - [dict get $pair cgg] - [dict get $spec cvg_extra]) < 1e-20}] \
        [expr {[dict get $schematic gain_db] == [dict get $drawn gain_db]}]
} -result {{} 1 1}

test device-form-unknown {a form other than drawn or schematic fails in the device and in corner_figures} -body {
    list [catch {ortho::sizer::device sg13_hv_nmos tt 0.5 4 20e-6 1.0 0 layout} message] $message \
        [catch {ortho::sizer::corner_figures [sizing_design] $spec [lindex [dict get $limits corners] 0] extracted} message] $message
} -result {1 {device form 'layout' is not drawn or schematic} 1 {device form 'extracted' is not drawn or schematic}}

# CROSSINGS
test sized-crossings {the sizing judges all sixteen crossings and names the worst of each row} -body {
    set crossed [dict get $sized crossings]
    list [dict get $crossed pass] [dict size [dict get $crossed figures]] [dict keys [dict get $crossed worst]] \
        [lsort -unique [lmap {row item} [dict get $crossed worst] {expr {[lindex $item 0] in [dict keys [dict get $crossed figures]]}}]]
} -result {1 16 {supply_current output_current dc_gain diff_phase_margin nonlinearity hold_noise} 1}

test crossings-own-tables {a crossing reads its own table: the pair's source sits higher at -40 than at 85 C} -body {
    set figures [dict get $sized crossings figures]
    list [expr {[dict get $figures ss_cold_3v0_bcs vs] - [dict get $figures ss_hot_3v0_bcs vs] > 0.05}] \
        [expr {[dict get $figures ff_cold_3v0_bcs vs] - [dict get $figures ff_hot_3v0_bcs vs] > 0.05}] \
        [expr {[dict get $figures ss_cold_3v0_bcs vs] - [dict get $figures ff_cold_3v0_bcs vs] > 0.05}]
} -result {1 1 1}

# The crossings' verdict of one row with its limit set just either side of the
# worst crossing's figure, the margin counted
proc crossing_verdict {row bound value} {
    global sized spec limits
    set moved $limits
    dict set moved bounds $row $bound $value
    set crossed [ortho::sizer::crossings [dict get $sized design] $spec $moved ""]
    list [dict get $crossed pass] [lindex [dict get $crossed worst $row] 3]
}

test crossings-gain-past {a gain limit just above the worst crossing less its margin fails there, just below it passes} -body {
    set worst [lindex [dict get $sized crossings worst dc_gain] 1]
    set margin [dict get $spec margins dc_gain]
    list [crossing_verdict dc_gain min [expr {$worst - $margin + 0.01}]] \
        [crossing_verdict dc_gain min [expr {$worst - $margin - 0.01}]]
} -result {{0 0} {1 1}}

test crossings-supply-past {a supply limit just under the worst crossing with its margin fails there, just over it passes} -body {
    set worst [lindex [dict get $sized crossings worst supply_current] 1]
    set share [expr {1.0 - [dict get $spec margins supply_current]}]
    list [crossing_verdict supply_current max [expr {$worst / $share * 0.999}]] \
        [crossing_verdict supply_current max [expr {$worst / $share * 1.001}]]
} -result {{0 0} {1 1}}

# A crossing outside the supply range that no design reaches
set starved $limits
dict set starved crossings [list [dict merge [lindex [dict get $limits crossings] 0] {name ss_cold_1v8_bcs vdd 1.8}]]

test crossings-starved {a crossing whose bias cannot be drawn fails its headroom} -body {
    set crossed [ortho::sizer::crossings [dict get $sized design] $spec $starved ""]
    list [dict get $crossed pass] [dict keys [dict get $crossed failed]]
} -result {0 ss_cold_1v8_bcs}

test crossings-refuse {a sizing whose every candidate fails a crossing names the crossing} -body {
    ortho::sizer::size $spec $starved
} -returnCodes error -match glob -result {*crossings: headroom at ss_cold_1v8_bcs:*}

# A tile that cannot be drawn refuses its candidate; any other failure of the
# parts stops the sizing as it is
proc tile_refused {design spec limits sets} {
    error "no room for the test's tile" {} {ORTHO TILE}
}

proc parts_broken {design spec limits sets} {
    error "the test's parts are broken"
}

test tile-refuse {a sizing whose every candidate's tile cannot be drawn names the tile} -body {
    ortho::sizer::size $spec $limits tile_refused
} -returnCodes error -match glob -result {*tile: no room for the test's tile*}

test tile-other-failure {a failure of the parts that is not the tile's stops the sizing unchanged} -body {
    ortho::sizer::size $spec $limits parts_broken
} -returnCodes error -result {the test's parts are broken}

# COMMAND
test cli-size-missing-spec {size with a missing specification exits 1 with a message} -body {
    run $sizer size integrator --spec [file join $scratch nospec.tcl]
} -match glob -result {1 {ortho-sizer: specification file */nospec.tcl does not exist}}

test cli-size-garbled-spec {size with a garbled specification exits 1} -body {
    run $sizer size integrator --spec [file join $cases spec_garbled.tcl]
} -match glob -result {1 {ortho-sizer: specification file *: missing close-brace}}

test cli-size-unmeetable {a specification no design meets names the row that binds} -body {
    set out [file join $scratch unmeetable]
    file delete -force $out
    lassign [run $sizer size integrator --limits [file join $cases limits_unmeetable.toml] --out $out] status output
    list $status [string match {*no candidate meets the specification; the rows that bind:*dc_gain (best * against 121.1 needed)*} $output] \
        [file exists [file join $out sizing.tcl]]
} -result {1 1 0}

test cli-size-unknown-cell {size of a cell it does not know fails} -body {
    run $sizer size sar
} -result {1 {ortho-sizer: size knows the cell integrator only, not 'sar'}}

cleanupTests
