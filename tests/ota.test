source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::ota
package require ortho::compare
package require ortho::sizer

set sizer [file join $root bin ortho-sizer]
set sizing_file [file join $root build integrator sizing.tcl]
set limits_file [file join $root signoff integrator.limits.toml]
set netlists [file join $root build netlist]

set design {
    currents {pair 8e-5 branch 6e-5 tail 1.6e-4 sink 1.4e-4}
    roles {pair {l 0.5 fingers 8} tail {l 0.5 fingers 6} sink {l 2 fingers 5} cascn {l 1.5 fingers 4}
        cascp {l 0.5 fingers 3} source {l 0.8 fingers 2}}
    cmfb_fingers 2
    bias {devices {ref {device sg13_hv_nmos l 2 fingers 1} source_feed {device sg13_hv_nmos l 2 fingers 1}
        source_diode {device sg13_hv_pmos l 0.8 fingers 1} tail_feed {device sg13_hv_nmos l 2 fingers 1}
        tail_diode {device sg13_hv_pmos l 0.5 fingers 1} cascp_feed {device sg13_hv_nmos l 2 fingers 1}
        cascp_diode {device sg13_hv_pmos l 3 fingers 1} cascn_feed {device sg13_hv_pmos l 0.8 fingers 1}
        cascn_diode {device sg13_hv_nmos l 3 fingers 1}}}
}

# OTA CELL
test ota-ports {the cell's ports in symbol order} -body {
    lmap port [dict get [ortho::ota::cell $design] ports] {lindex $port 0}
} -result {in_p in_n out_p out_n vcmfb ibias vdd vss}

test ota-fingers {one kit device for each finger of every role and bias device} -body {
    set count 0
    foreach instance [dict get [ortho::ota::core $design] instances] {
        if {[dict get $instance kind] eq "mos"} {
            incr count
        }
    }
    # tail 6, each side 5 sinks, 4 + 3 cascodes, 2 sources, and nine bias devices
    set count
} -result [expr {6 + 2 * (5 + 4 + 3 + 2) + 9}]

test ota-dummies {the cell adds the layout's dummies, two a segment, each shorted and off} -body {
    set core [ortho::ota::core $design]
    set plan [lindex [ortho::ota_layout::choose $core [ortho::ota::pair_params $design]] 0]
    set segments 0
    foreach group [dict get $plan groups] {
        foreach family [dict get $group families] {
            foreach row [dict get $family rows] {
                incr segments [llength $row]
            }
        }
    }
    set dummies {}
    foreach instance [dict get [ortho::ota::cell $design] instances] {
        if {[string match XDUM* [dict get $instance name]]} {
            set off [expr {[dict get $instance model] eq "sg13_hv_nmos" ? "vss" : "vdd"}]
            lappend dummies [expr {[dict get $instance d] eq [dict get $instance s] && [dict get $instance g] eq $off
                && [dict get $instance b] eq $off}]
        }
    }
    list [expr {[llength $dummies] == 2 * $segments}] [lsort -unique $dummies]
} -result {1 1}

test ota-cmfb-share {the CMFB share of each sink is gated by vcmfb} -body {
    set gates [dict create]
    foreach instance [dict get [ortho::ota::cell $design] instances] {
        if {[string match XSINKP* [dict get $instance name]] || [string match XCMFBP* [dict get $instance name]]} {
            dict incr gates [dict get $instance g]
        }
    }
    set gates
} -result {ibias 3 vcmfb 2}

test ota-pair-instance {the pair is one instance of input_pair, side A under out_n} -body {
    set pair [lindex [dict get [ortho::ota::cell $design] instances] 0]
    list [dict get $pair kind] [dict get $pair cell] [dict get $pair pins]
} -result {cell input_pair {ga in_p gb in_n da fold_n db fold_p s tail b tail}}

test ota-no-fixed-sink {a CMFB share that takes every sink finger fails} -body {
    set bad $design
    dict set bad cmfb_fingers 5
    ortho::ota::cell $bad
} -returnCodes error -result {the CMFB share leaves no folding sink finger on the bias}

# GAIN MODEL
# One side by hand: shunt 1/(0.5 + 1.5 uS) = 500 kOhm at the folding node; the
# NMOS cascode (gm 500 uS, gmb 100 uS, ro 1 MOhm) gives 1 M + 500 k (1 + 600)
# = 301.5 MOhm down, the PMOS cascode (gm 400 uS, gmb 80 uS, ro 500 k) over a
# 500 kOhm source 500 k + 500 k (1 + 240) = 121 MOhm up, in parallel 86.35 MOhm;
# the pair's 1 mS reaches the output less the share into the cascode's source,
# 1 M / 601 = 1.664 kOhm against 500 kOhm, so the gain is 86,060. Without gmb
# the same steps give 251.5 and 101 MOhm, 72.06 MOhm and 71,774.
set half_devices {
    pair   {gm 1e-3 gds 0.5e-6}
    sink   {gds 1.5e-6}
    cascn  {gm 5e-4 gmb 1e-4 gds 1e-6}
    cascp  {gm 4e-4 gmb 0.8e-4 gds 2e-6}
    source {gds 2e-6}
}

test gain-body {one side's gain with the cascodes' body effect against the hand figure} -body {
    dict with half_devices {}
    format %.0f [lindex [ortho::sizer::side_gain $pair $sink $cascn $cascp $source] 0]
} -result 86060

test gain-no-body {the same side without body effect against the hand figure} -body {
    dict with half_devices {}
    format %.0f [lindex [ortho::sizer::side_gain $pair $sink $cascn $cascp $source 0] 0]
} -result 71774

# COMPARISON
foreach {name simulated verdict} {
    high-inside 1.099 1
    high-past   1.101 0
    low-inside  0.9092 1
    low-past    0.9090 0
} {
    test within-$name "the factor 1.1 holds just inside and fails just past ($name)" -body {
        lindex [ortho::compare::within 1.0 $simulated] 1
    } -result $verdict
}

foreach {name simulated verdict} {
    high-inside 1.49 1
    high-past   1.51 0
    low-inside  0.672 1
    low-past    0.66 0
} {
    test pole-within-$name "the second pole's factor 1.5 holds just inside and fails just past ($name)" -body {
        lindex [ortho::compare::within 1.0 $simulated [ortho::compare::limit_of second_pole_hz]] 1
    } -result $verdict
}

test within-garbled {a figure that is not a positive number fails} -body {
    list [catch {ortho::compare::within 1.0 nan} first] [catch {ortho::compare::within 0 1.0} second] $first
} -result {1 1 {'nan' is not a positive figure to compare}}

test hand-pole {a margin of 45 degrees places the pole at the crossover} -body {
    format %.6g [ortho::compare::pole 1e8 45.0]
} -result 1e+08

test hand-pole-order {a larger margin places the pole higher} -body {
    expr {[ortho::compare::pole 1e8 80.0] > [ortho::compare::pole 1e8 60.0]}
} -result 1

test pole-no-lag {a margin of 90 degrees leaves no pole to place} -body {
    ortho::compare::pole 1e8 89.8
} -returnCodes error -match glob -result {*does not place a second pole}

foreach {name simulated verdict} {
    high-inside 69.9 1
    high-past   70.1 0
    low-inside  50.1 1
    low-past    49.9 0
} {
    test near-$name "margins agree within 10 degrees just inside and not just past ($name)" -body {
        lindex [ortho::compare::near 60.0 $simulated] 1
    } -result $verdict
}

test near-garbled {a margin that is not a number fails} -body {
    ortho::compare::near 60.0 nan
} -returnCodes error -result {'nan' is not a figure to compare}

test deck-corner {a plain deck carries the corner's models, temperature and parameters} -body {
    set netlist [write_case empty.spice "* empty\n"]
    set corner [lindex [ortho::limits::corners $limits_file] 1]
    set text [ortho::compare::deck [file join $root benches op.sp] $corner [list $netlist]]
    set lines [split $text \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] \
        [expr {[lsearch -glob $lines {.param qfs=7.75e-12}] > 0}] \
        [llength [lsearch -all -glob $lines {* op: *}]]
} -result {{.lib cornerMOShv.lib mos_ss} {.lib cornerCAP.lib cap_wcs} {.temp 85} {.param vdd=3.3} 1 0}

test deck-seed {a plain deck fixes the random seed once} -body {
    set netlist [write_case empty.spice "* empty\n"]
    set corner [lindex [ortho::limits::corners $limits_file] 0]
    set lines [split [ortho::compare::deck [file join $root benches noise.sp] $corner [list $netlist]] \n]
    lsearch -all -inline -regexp $lines {(?i)^[^*].*seed}
} -result {{.option seed=1}}

test deck-settings {a deck takes another supply and a bench parameter} -body {
    set netlist [write_case empty.spice "* empty\n"]
    set corner [lindex [ortho::limits::corners $limits_file] 0]
    set lines [split [ortho::compare::deck [file join $root benches openloop.sp] $corner [list $netlist] \
        3.0 {vd_dc -1.0}] \n]
    list [lindex $lines 4] [lsearch -all -inline -glob $lines {.param vd_dc=*}]
} -result {{.param vdd=3.0} {{.param vd_dc=-1.0}}}

test deck-settings-missing {a bench parameter the deck lacks fails} -body {
    set corner [lindex [ortho::limits::corners $limits_file] 0]
    ortho::compare::deck [file join $root benches op.sp] $corner {} "" {vd_level 1.0}
} -returnCodes error -match glob -result {bench deck */op.sp has no '.param vd_level=' line to set}

test deck-missing-netlist {a missing netlist fails} -body {
    set corner [lindex [ortho::limits::corners $limits_file] 0]
    ortho::compare::deck [file join $root benches op.sp] $corner [list [file join $scratch none.spice]]
} -returnCodes error -match glob -result {netlist */none.spice does not exist*}

test deck-missing-bench {a missing bench fails} -body {
    set corner [lindex [ortho::limits::corners $limits_file] 0]
    ortho::compare::deck [file join $root benches nobench.sp] $corner {}
} -returnCodes error -match glob -result {bench deck */nobench.sp does not exist}

# Benches that print too little, run on the real netlists
proc fake_benches {name op openloop} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {bench body} [list op $op openloop $openloop loop ""] {
        set channel [open [file join $folder $bench.sp] w]
        puts $channel "* $bench stand-in\n.param vd_dc=0\nR1 a 0 1\nV1 a 0 1\n.control\nop\n$body\n.endc\n.end"
        close $channel
    }
    return $folder
}
set predicted_stub {}
foreach corner {tt ss_hot ff_cold} {
    dict set predicted_stub $corner {supply_current 3.3e-4 gain_db 71 fold_pole_hz 2e8
        swing_vd {-1.0 0.11 1.22} swing_gain_db {70 70 70} swing_vdd 3.0}
}
set empty_netlists [list [write_case empty.spice "* empty\n"]]

test run-missing-figure {a bench that prints no gain fails} -body {
    set benches [fake_benches short "echo \"supply_current_ma = 0.3\""  "echo \"output_vd_v = 0\""]
    ortho::compare::run $predicted_stub $limits_file $benches $empty_netlists [file join $scratch short_runs] 2
} -returnCodes error -match glob -result {the tt run printed no gain_db}

test run-not-replaced {a run whose log does not show the schematic replaced fails} -body {
    set benches [fake_benches replaced "echo \"supply_current_ma = 0.3\"" \
        "echo \"gain_db = 73\"\necho \"output_vd_v = 0\""]
    ortho::compare::run $predicted_stub $limits_file $benches $empty_netlists [file join $scratch replaced_runs] 2 ota
} -returnCodes error -match glob -result {*/tt/op/run.log: the schematic of ota was not replaced by its extracted netlist}

test prediction-missing {a sizing without the prediction at the schematic's load fails} -body {
    ortho::compare::prediction [dict create predicted {tt {gain_db 71}}]
} -returnCodes error -result {the sizing holds no prediction without the wiring allowances (ortho-sizer size integrator writes predicted_schematic)}

test run-swing-not-held {a swing run whose output sits elsewhere fails} -body {
    set benches [fake_benches held "echo \"supply_current_ma = 0.3\"" \
        "echo \"gain_db = 73\"\necho \"output_vd_v = 0\""]
    ortho::compare::run $predicted_stub $limits_file $benches $empty_netlists [file join $scratch held_runs] 2
} -returnCodes error -match glob -result {the tt swing run held Vd at 0 V, not -1.0 V}

test run-loop-missing {a loop run that wrote no state files fails} -body {
    set benches [fake_benches noloop "echo \"supply_current_ma = 0.3\"" \
        "echo \"gain_db = 73\"\necho \"output_vd_v = 0\""]
    set stub [dict map {corner figures} $predicted_stub {dict set figures swing_vd {0.0 0.0 0.0}}]
    ortho::compare::run $stub $limits_file $benches $empty_netlists [file join $scratch noloop_runs] 2
} -returnCodes error -match glob -result {state reset_cm1 dm: probe file */loop_reset_cm1_dm.txt does not exist}

test report-miss {a ratio past 1.1 is reported as a miss} -body {
    lindex [split [ortho::compare::report {{tt gain_db 60 73 1.12 0}}] \n] 1
} -match glob -result {tt*gain_db*1.120  MISS}

test report-pole {the second pole is reported against its own factor} -body {
    lindex [split [ortho::compare::report {{tt second_pole_hz 3e8 2.6e8 0.85 1}}] \n] 1
} -match glob -result {tt*second_pole_hz*0.850  within 1.5}

test report-degrees {a margin row is reported in degrees} -body {
    lindex [split [ortho::compare::report {{tt pm_dm_hold_zero 70.6 67.2 -3.4 1 deg}}] \n] 1
} -match glob -result {tt*pm_dm_hold_zero*-3.400  within 10 deg}

test tile-names {inner nets of the cells take the tile's labels, the tile's own nets stay} -body {
    ortho::compare::tile_names "let tail = v(xdut.xota.tail)\n.nodeset v(xdut.vcmfb)=0.84 v(xota.fold_p)=0.36"
} -result "let tail = v(xdut.xota_tail)\n.nodeset v(xdut.vcmfb)=0.84 v(xota.fold_p)=0.36"

# PREDICTION AGAINST SIMULATION
# op, openloop and loop at each corner on the built netlists, and openloop at the
# three swing points at 3.0 V, against the prediction in the schematic's form;
# supply current, gain, swing gains and loop crossovers must lie within a factor
# 1.1 of the sizing, the second pole within 1.5, margins within 10 degrees
if {[catch {
    set design [ortho::sizer::read_sizing $sizing_file]
    set compared [ortho::compare::run [ortho::compare::prediction $design] $limits_file [file join $root benches] \
        [list [file join $netlists integrator.spice]] [file join $scratch compare] 2]
} message]} {
    set compared ""
    set compare_failure $message
}

proc compared_misses {pattern} {
    if {[info exists ::compare_failure]} {
        error $::compare_failure
    }
    set count 0
    set misses {}
    foreach row $::compared {
        if {![string match $pattern [lindex $row 1]]} continue
        incr count
        if {![lindex $row 5]} {
            lappend misses [lrange $row 0 4]
        }
    }
    return [list $count $misses]
}

test predicted-simulated-gain {supply current, gain and swing gains agree with simulation at every corner} -body {
    list [lindex [compared_misses supply*] 1] [lindex [compared_misses gain_db*] 1]
} -result {{} {}}

test predicted-simulated-loops {loop crossovers, margins and the second pole agree with simulation at every corner} -body {
    set misses {}
    foreach pattern {ugf_* pm_* second_pole_hz} {
        lappend misses {*}[lindex [compared_misses $pattern] 1]
    }
    list [llength $compared] $misses
} -result {102 {}}

# COMMANDS
test cli-schematic-missing {schematic without a sizing exits 1} -body {
    run $sizer schematic integrator --sizing [file join $scratch nosizing.tcl] --xschem [file join $scratch xschem]
} -match glob -result {1 {ortho-sizer: sizing file */nosizing.tcl does not exist}}

test cli-compare-missing {compare without a sizing exits 1} -body {
    run $sizer compare integrator --sizing [file join $scratch nosizing.tcl]
} -match glob -result {1 {ortho-sizer: sizing file */nosizing.tcl does not exist}}

test cli-compare-extracted-empty {compare with an extracted folder that holds no netlist exits 1 before any run} -body {
    set folder [file join $scratch extracted_empty]
    file delete -force $folder
    file mkdir $folder
    run $sizer compare integrator --sizing $sizing_file --extracted $folder --runs [file join $scratch compare_empty]
} -match glob -result {1 {ortho-sizer: no extracted netlist in */extracted_empty (signoff extract writes them)}}

test cli-schematic-equal {the schematics built from the sizing equal the committed ones} -body {
    set folder [file join $scratch xschem_built]
    file delete -force $folder
    lassign [run $sizer schematic integrator --sizing $sizing_file --xschem $folder \
        --netlist [file join $scratch netlist_built]] status
    set same {}
    foreach name [lsort [glob -tails -directory [file join $root xschem] *.sch *.sym]] {
        lappend same [expr {[ortho::params::read_text [file join $folder $name] built]
            eq [ortho::params::read_text [file join $root xschem $name] committed]}]
    }
    list $status [lsort -unique $same] [llength $same]
} -result {0 1 12}

# EXTRACTION SHIFT
set compare_rows {
    {tt pm_dm_hold 65.2 64.1 0 1} {tt pm_dm_integrate 88.0 86.0 0 1} {tt pm_cm_hold 80.0 82.3 0 1}
    {ss_hot pm_dm_hold 64.0 60.5 0 1} {tt ugf_dm_hold 8e7 7.9e7 1 1}
}

test shift-forms {gains and margins shift by a difference, currents and frequencies by a ratio} -body {
    lmap item [list [ortho::compare::shift gain_db 69.45 69.21] [ortho::compare::shift pm_dm_hold_zero 67.21 65.17] \
        [ortho::compare::shift supply_current_ma 0.341 0.3425] [ortho::compare::shift ugf_dm_hold_zero 8e7 4e7]] {
        list [lindex $item 0] [format %.4f [lindex $item 1]]
    }
} -result {{difference -0.2400} {difference -2.0400} {ratio 1.0044} {ratio 0.5000}}

test shift-garbled {a figure that is no number fails} -body {
    ortho::compare::shift gain_db 69.4 nan
} -returnCodes error -result {gain_db: 'nan' is not a number}

test shift-zero {a ratio to zero fails} -body {
    ortho::compare::shift second_pole_hz 0 2e8
} -returnCodes error -result {second_pole_hz: no ratio to a schematic figure of 0}

test least-margin-orders {the least margin over the states, whichever comes first} -body {
    list [ortho::compare::least_margin $compare_rows tt dm] [ortho::compare::least_margin [lreverse $compare_rows] tt dm] \
        [ortho::compare::least_margin $compare_rows ss_hot dm] [ortho::compare::least_margin $compare_rows tt cm]
} -result {{64.1 hold} {64.1 hold} {60.5 hold} {82.3 hold}}

test least-margin-equal-tie {two states just apart: the lower one, in both orders} -body {
    set rows {{tt pm_dm_a 60.0 60.01 0 1} {tt pm_dm_b 60.0 60.0 0 1}}
    list [ortho::compare::least_margin $rows tt dm] [ortho::compare::least_margin [lreverse $rows] tt dm]
} -result {{60.0 b} {60.0 b}}

test least-margin-missing {a corner without margins fails} -body {
    ortho::compare::least_margin $compare_rows ff_cold cm
} -returnCodes error -result {no cm margin at ff_cold}

test extraction-no-netlist {the extraction script fails without an extracted netlist} -body {
    set empty [file join $scratch extracted_none]
    file delete -force $empty
    file mkdir $empty
    run [info nameofexecutable] [file join $root benches checks extraction.tcl] --extracted $empty \
        --out [file join $scratch extraction.md]
} -match glob -result {1 {extraction: no extracted netlist in */extracted_none: run 'signoff extract signoff/integrator.toml ota' first}}

test extraction-unknown-option {an unknown option fails with the usage} -body {
    run [info nameofexecutable] [file join $root benches checks extraction.tcl] --corner tt
} -result {2 {extraction: unknown option '--corner'; usage: tclsh benches/checks/extraction.tcl [--jobs JOBS] [--out OUT] [--extracted EXTRACTED]}}

test parasitics-count {resistors and capacitors are counted over every netlist, devices and comments left out} -body {
    set one [write_case parasitics_one.spice "* RC\n.subckt x a b\nR0 a n1 10\nr1 n1 b 5\nC0 a 0 1f\nX0 a b 0 0 sg13_hv_nmos w=2u\n.ends\n"]
    set two [write_case parasitics_two.spice ".subckt y a\nc5 a 0 2f\nCw1 a 0 1f\n.ends\n"]
    list [ortho::compare::parasitics [list $one]] [ortho::compare::parasitics [list $one $two]]
} -result {{2 resistors and 1 capacitors} {2 resistors and 3 capacitors}}

test parasitics-missing {a missing netlist fails} -body {
    ortho::compare::parasitics [list [file join $scratch no_such.spice]]
} -returnCodes error -match glob -result {extracted netlist */no_such.spice does not exist}

cleanupTests
