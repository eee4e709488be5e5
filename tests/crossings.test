source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::crossings
package require ortho::crossing_runs
package require ortho::sizer
package require ortho::integrator
package require ortho::params

set locked [file join $root signoff integrator.limits.toml]
set config [file join $root signoff integrator.toml]
set crossings [ortho::crossings::cases $locked]
set names [lmap crossing $crossings {dict get $crossing name}]

proc conditions {crossing} {
    return [list [dict get $crossing process] [dict get $crossing temp] [dict get $crossing vdd] [dict get $crossing cap]]
}

proc limits_text {corners} {
    set text "kind = \"analog\"\n"
    foreach {name process temp} $corners {
        append text "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = 3.3\ntemp = $temp\ncap = \"typ\"\n"
        append text "params = {qfs = 7.75e-12, cload = 1e-12}\n"
    }
    return $text
}

# CROSSING LIST
test list-sixteen {sixteen crossings, each name and each set of conditions once} -body {
    list [llength $crossings] [llength [lsort -unique $names]] \
        [llength [lsort -unique [lmap crossing $crossings {conditions $crossing}]]]
} -result {16 16 16}

test list-ranges {every crossing is ss or ff at an end of each range} -body {
    set odd {}
    foreach crossing $crossings {
        lassign [conditions $crossing] process temp vdd cap
        if {$process ni {ss ff} || $temp ni {-40 85} || $vdd ni {3.0 3.6} || $cap ni {bcs wcs}} {
            lappend odd [dict get $crossing name]
        }
    }
    set odd
} -result {}

test list-named-cases {the worst headroom case and both fast cases are present} -body {
    set found [lmap crossing $crossings {conditions $crossing}]
    list [expr {{ss -40 3.0 bcs} in $found}] [expr {{ff 85 3.0 wcs} in $found}] [expr {{ff 85 3.0 bcs} in $found}]
} -result {1 1 1}

test list-names {a crossing's name spells its conditions} -body {
    set crossing [lsearch -inline -index 1 [lmap crossing $crossings {list $crossing [dict get $crossing name]}] ss_cold_3v0_bcs]
    conditions [lindex $crossing 0]
} -result {ss -40 3.0 bcs}

test list-tables {each crossing names the table set of its process and temperature} -body {
    lsort -unique [lmap crossing $crossings {list [dict get $crossing process] [dict get $crossing temp] [dict get $crossing table]}]
} -result {{ff -40 ff_cold} {ff 85 ff_hot} {ss -40 ss_cold} {ss 85 ss_hot}}

test list-params {every crossing takes the tt corner's parameters} -body {
    set tt [lsearch -inline -index 1 [lmap corner [ortho::limits::corners $locked] {list $corner [dict get $corner name]}] tt]
    lsort -unique [lmap crossing $crossings {expr {[dict get $crossing params] eq [dict get [lindex $tt 0] params]}}]
} -result 1

test list-no-tt {limits without a tt corner give no crossings} -body {
    ortho::crossings::cases [write_case nott.toml [limits_text {ss_hot ss 85}]]
} -returnCodes error -match glob -result {*nott.toml holds no tt corner*}

test name-not-an-end {a temperature inside the range is no crossing} -body {
    ortho::crossings::name ss 27 3.0 bcs
} -returnCodes error -result {temperature 27 C is not an end of the range -40 to 85 C}

# TABLE SETS
test tables-locked {the locked corners and the two ends that no corner holds} -body {
    lmap set [ortho::crossings::table_sets $locked] {list [dict get $set name] [dict get $set process] [dict get $set temp]}
} -result {{tt tt 27} {ss_hot ss 85} {ff_cold ff -40} {ss_cold ss -40} {ff_hot ff 85}}

test tables-not-built {a table request at a temperature that is not built fails and names those built} -body {
    ortho::crossings::table_for [ortho::crossings::table_sets $locked] ss 27
} -returnCodes error -result {no device table of ss at 27 C; the tables are built for tt at 27 C, ss at 85 C, ff at -40 C, ss at -40 C, ff at 85 C}

test tables-not-built-process {nor at a process that no table holds} -body {
    ortho::crossings::table_for [ortho::crossings::table_sets $locked] sf 85
} -returnCodes error -match glob -result {no device table of sf at 85 C;*}

test tables-name-taken {a corner that holds a crossing table's name at other conditions fails} -body {
    ortho::crossings::table_sets [write_case taken.toml [limits_text {tt tt 27 ss_cold ss 0}]]
} -returnCodes error -match glob -result {*corner ss_cold is not ss at -40 C*}

test tables-missing-file {a table set that the build did not write fails in the sizer} -body {
    set ortho::sizer::tables_folder [file join $scratch no_tables]
    ortho::sizer::device sg13_hv_nmos ss_cold 1.0 4 20e-6 1.0 0
} -returnCodes error -match glob -result {device table */no_tables/sg13_hv_nmos_ss_cold.tab does not exist*}

# WORST CROSSING
test worst-min-both-orders {the least value wins in either order} -body {
    set values {a 3.0 b 1.5 c 2.0}
    list [ortho::crossings::worst {a b c} $values min] [ortho::crossings::worst {c b a} $values min] \
        [ortho::crossings::worst {a b c} {a 1.5 b 3.0 c 2.0} min]
} -result {{b 1.5} {b 1.5} {a 1.5}}

test worst-max-both-orders {the greatest value wins in either order} -body {
    list [ortho::crossings::worst {a b} {a 0.9 b 1.1} max] [ortho::crossings::worst {a b} {a 1.1 b 0.9} max]
} -result {{b 1.1} {a 1.1}}

test worst-nan {a crossing without a number fails} -body {
    ortho::crossings::worst {a b} {a 1.0 b nan} min
} -returnCodes error -result {crossing b: 'nan' is not a number}

test worst-missing {a crossing without a value fails} -body {
    ortho::crossings::worst {a b c} {a 1.0 c 2.0} max
} -returnCodes error -result {crossing b has no value}

test worst-empty {no crossing fails} -body {
    ortho::crossings::worst {} {} max
} -returnCodes error -result {no crossing to pick the worst of}

test worst-sense {a sense that is neither min nor max fails} -body {
    ortho::crossings::worst {a} {a 1.0} least
} -returnCodes error -result {sense 'least' is not min or max}

# JUDGING THE RUNS
set bench_rows [ortho::crossing_runs::rows $locked {op openloop loop linearity}]

test rows-binding {every binding row that the four benches print, none of the stretch rows} -body {
    dict keys $bench_rows
} -result {supply_current dc_gain diff_phase_margin cm_phase_margin nonlinearity charge_gain zero_level}

test rows-garbled-figure {a figure that is not BENCH.NAME fails} -body {
    ortho::crossing_runs::rows [write_case figure.toml "kind = \"analog\"\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"gain_db\"\nmin = 66\n"] {openloop}
} -returnCodes error -match glob -result {*row gain: figure 'gain_db' is not BENCH.NAME}

proc run_figures {supply gain diff cm nonlinearity charge zero} {
    return [dict create op [dict create supply_current_ma $supply] openloop [dict create gain_db $gain] \
        loop [dict create diff_pm_deg $diff cm_pm_deg $cm] \
        linearity [dict create nonlinearity_pct $nonlinearity gain_mv_per_pc $charge zero_vd_v $zero]]
}

test judge-inside {figures just inside every limit are met} -body {
    set judged [ortho::crossing_runs::judge $bench_rows [dict create x [run_figures 0.999 66.01 55.01 50.01 0.249 219.1 -0.951]]]
    lsort -unique [lmap {row item} [dict get $judged x] {lindex $item 1}]
} -result 1

test judge-past {a figure just past each limit misses, and only that one} -body {
    set missed {}
    foreach {index value} {0 1.001 1 65.99 2 54.99 3 49.99 4 0.251 5 218.9 5 297.1 6 -1.051 6 -0.949} {
        set values [lreplace {0.5 70 60 60 0.1 258 -1.0} $index $index $value]
        set judged [ortho::crossing_runs::judge $bench_rows [dict create x [run_figures {*}$values]]]
        lappend missed [lmap {row item} [dict get $judged x] {if {[lindex $item 1]} continue; set row}]
    }
    set missed
} -result {supply_current dc_gain diff_phase_margin cm_phase_margin nonlinearity charge_gain charge_gain zero_level zero_level}

test judge-missing-figure {a run that printed no figure of a row fails} -body {
    set figures [run_figures 0.5 70 60 60 0.1 258 -1.0]
    dict unset figures loop cm_pm_deg
    ortho::crossing_runs::judge $bench_rows [dict create ss_cold_3v0_bcs $figures]
} -returnCodes error -result {the loop run at ss_cold_3v0_bcs printed no cm_pm_deg}

test predicted-missing {a sizing without the crossing's prediction fails} -body {
    ortho::crossing_runs::predicted [dict create ss_cold_3v0_bcs {gain_db 70}] ff_hot_3v0_bcs dc_gain
} -returnCodes error -match glob -result {the sizing predicts no gain_db at crossing ff_hot_3v0_bcs*}

test predicted-scale {the supply current is predicted in A and shown in mA} -body {
    ortho::crossing_runs::predicted [dict create x {supply_current 3.3e-4}] x supply_current
} -result 0.33

test benches-missing {a bench that the configuration lacks fails} -body {
    ortho::crossing_runs::benches $config {op settle}
} -returnCodes error -match glob -result {*integrator.toml has no bench settle}

test benches-post {the loop bench keeps its post script and its states} -body {
    dict get [ortho::crossing_runs::benches $config {op loop}] loop post
} -match glob -result {tclsh benches/loop_margins.tcl reset_cm1 *hold_full}

test report-worst-window {a row with both bounds names the crossing nearest either bound} -body {
    set rows [dict create charge_gain {min 219 max 297 bench linearity key gain_mv_per_pc unit mV/pC}]
    set judged [dict create a {charge_gain {230 1}} b {charge_gain {290 1}}]
    set two [list [dict create name a process ss temp -40 vdd 3.0 cap wcs] [dict create name b process ff temp 85 vdd 3.0 cap bcs]]
    set predictions [dict create a {charge_gain_mv_per_pc 231} b {charge_gain_mv_per_pc 289}]
    set high [lindex [split [ortho::crossing_runs::markdown $two $rows $judged $predictions {run}] \n] end-1]
    set judged [dict create a {charge_gain {222 1}} b {charge_gain {290 1}}]
    set low [lindex [split [ortho::crossing_runs::markdown $two $rows $judged $predictions {run}] \n] end-1]
    list $high $low
} -result {{| charge_gain | 219 to 297 mV/pC | b | 290.0 | 289.0 | met |} {| charge_gain | 219 to 297 mV/pC | a | 222.0 | 231.0 | met |}}

test report-worst-order {the worst crossing of a floor is the least whichever comes first} -body {
    set rows [dict create dc_gain {min 66 bench openloop key gain_db unit dB}]
    set two [list [dict create name a process ss temp -40 vdd 3.0 cap wcs] [dict create name b process ff temp 85 vdd 3.0 cap bcs]]
    set predictions [dict create a {gain_db 70} b {gain_db 69}]
    lmap judged [list [dict create a {dc_gain {68.5 1}} b {dc_gain {69.5 1}}] [dict create a {dc_gain {69.5 1}} b {dc_gain {68.5 1}}]] {
        lindex [split [ortho::crossing_runs::markdown $two $rows $judged $predictions {run}] \n] end-1
    }
} -result {{| dc_gain | at least 66 dB | a | 68.50 | 70.00 | met |} {| dc_gain | at least 66 dB | b | 68.50 | 69.00 | met |}}

# CHARGE FIGURES
# By hand: 51 units of 10 um are 51 x (150 + 1.6) fF = 7.7316 pF, 6.9584 pF at cap bcs and
# 8.5048 pF at wcs. With 1 pF of source and 0.5 pF of input, beta is 0.82266 (bcs) and
# 0.85007 (wcs), so 60 dB of gain leaves 2 / Cf less 1/822.7 (bcs) and 1/850.1 (wcs).
test charge-gain-hand {the predicted charge gain at cap bcs and wcs against a hand figure} -body {
    set parts {cf {side 10.0 units 51}}
    set figures {cin 0.5e-12 gain_db 60.0}
    lmap cap {bcs wcs} {
        set result [ortho::integrator::charge_figures {zero_vd -1.0} $parts $figures [dict create cap $cap csrc 1e-12]]
        format %.2f [dict get $result charge_gain_mv_per_pc]
    }
} -result {287.07 234.89}

# ONE CROSSING AGAINST ITS SIMULATION
# The op bench at the worst headroom case: the pair's common source against the
# sizer's prediction there. A swap of temperature, process or supply moves the
# prediction by 115 mV or more, the model error is a few mV.
set sizing_file [file join $root build integrator sizing.tcl]
set netlist [file join $root build netlist integrator.spice]

test crossing-deck {the deck of a crossing sets its process, cap, temperature and supply} -body {
    set crossing [lindex $crossings [lsearch -exact $names ss_cold_3v0_bcs]]
    set plan [ortho::crossing_runs::prepare [list $crossing] [ortho::crossing_runs::benches $config op] $root \
        [list $netlist] [file join $scratch crossings]]
    set deck [ortho::params::read_text [file join [lindex $plan 0 2] deck.sp] deck]
    lrange [split $deck \n] 1 4
} -result {{.lib cornerMOShv.lib mos_ss} {.lib cornerCAP.lib cap_bcs} {.temp -40} {.param vdd=3.0}}

test crossing-against-prediction {the simulated pair source at ss -40 C 3.0 V meets its own prediction and no swapped one} -body {
    set predictions [dict get [ortho::sizer::read_sizing $sizing_file] predicted_crossings]
    set crossing [lindex $crossings [lsearch -exact $names ss_cold_3v0_bcs]]
    set plan [ortho::crossing_runs::prepare [list $crossing] [ortho::crossing_runs::benches $config op] $root \
        [list $netlist] [file join $scratch crossings]]
    ortho::runs::run_or_fail [list [lindex $plan 0 2]] 1 "crossing run"
    set simulated [dict get [ortho::runs::figures [lindex $plan 0 2]] pair_source_v]
    set result {}
    foreach name {ss_cold_3v0_bcs ss_hot_3v0_bcs ff_cold_3v0_bcs ss_cold_3v6_bcs} {
        set error [expr {abs($simulated - [dict get $predictions $name vs])}]
        lappend result $name [expr {$name eq "ss_cold_3v0_bcs" ? $error < 0.02 : $error > 0.08}]
    }
    set result
} -result {ss_cold_3v0_bcs 1 ss_hot_3v0_bcs 1 ff_cold_3v0_bcs 1 ss_cold_3v6_bcs 1}

test run-progress {each ended run reports its folder, the runs ended and their count} -body {
    set folder [file join $scratch crossings ss_cold_3v0_bcs op]
    set ::ended {}
    ortho::runs::run_or_fail [list $folder $folder] 1 "crossing run" [list apply {{folder ended count} {
        lappend ::ended [list [file tail [file dirname $folder]] $ended $count]
    }}]
    set ::ended
} -result {{ss_cold_3v0_bcs 1 2} {ss_cold_3v0_bcs 2 2}}

# COMMAND
set script [file join $root benches checks crossings.tcl]

test cli-no-value {an option without its value fails before any run} -body {
    run [info nameofexecutable] $script --jobs
} -match glob -result {1 {crossings: option --jobs has no value; usage: *}}

test cli-unknown-option {an unknown option prints the usage} -body {
    lindex [run [info nameofexecutable] $script --corner tt] 0
} -result 1

test cli-missing-sizing {a missing sizing fails before any run} -body {
    run [info nameofexecutable] $script --sizing [file join $scratch nosizing.tcl] --out [file join $scratch crossings.md]
} -match glob -result {1 {crossings: sizing file */nosizing.tcl does not exist}}

test cli-sizing-without-crossings {a sizing without crossing predictions fails before any run} -body {
    set text [ortho::params::read_text $sizing_file sizing]
    regsub -line {^set predicted_crossings .*$} $text "" text
    run [info nameofexecutable] $script --sizing [write_case nocrossings.tcl $text] --out [file join $scratch crossings.md]
} -match glob -result {1 {crossings: */nocrossings.tcl holds no predicted_crossings*}}

test post-garbled {a post script that prints a figure that is no number fails} -body {
    set folder [file join $scratch crossings_post]
    file mkdir $folder
    set crossing [lindex $crossings 0]
    ortho::crossing_runs::post $root $crossing $folder {echo "diff_pm_deg = nan"}
    ortho::runs::figures $folder post.log
} -returnCodes error -match glob -result {*post.log: diff_pm_deg = 'nan' is not a number}

test post-fails {a post script that exits non-zero fails and names its run} -body {
    set folder [file join $scratch crossings_post]
    ortho::crossing_runs::post $root [lindex $crossings 0] $folder {echo broken; exit 3}
} -returnCodes error -result {post script of crossings_post at ss_cold_3v0_bcs failed: broken}

test post-environment {the post script sees the run folder and the crossing's conditions} -body {
    set folder [file join $scratch crossings_post]
    ortho::crossing_runs::post $root [lindex $crossings 0] $folder {echo "$SIGNOFF_CORNER $SIGNOFF_TEMP $SIGNOFF_VDD $SIGNOFF_DIR $(pwd)"}
    list [string trim [ortho::params::read_text [file join $folder post.log] log]] [info exists ::env(SIGNOFF_DIR)]
} -result [list "ss_cold_3v0_bcs -40 3.0 [file join $scratch crossings_post] $root" 0]

cleanupTests
