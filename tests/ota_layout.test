source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::sizer
package require ortho::ota
package require ortho::ota_layout

set sizing_file [file join $root build integrator sizing.tcl]
set ota_gds [file join $root build gds ota.gds]

set design [ortho::sizer::read_sizing $sizing_file]
set core [ortho::ota::core $design]
set pair_params [ortho::ota::pair_params $design]
set members [ortho::ota_layout::members $core]
set plan [ortho::ota_layout::plan $core 34.0]

# The core with one key set on every finger of a member
proc altered {member key value} {
    set instances {}
    foreach instance [dict get $::core instances] {
        if {[regexp "^X${member}\[0-9\]+\$" [dict get $instance name]]} {
            dict set instance $key $value
        }
        lappend instances $instance
    }
    set cell $::core
    dict set cell instances $instances
    return $cell
}

# The core with one more finger of its own
proc extended {instance} {
    set cell $::core
    dict lappend cell instances $instance
    return $cell
}

proc plan_counts {plan} {
    set counts [dict create]
    foreach group [dict get $plan groups] {
        foreach family [dict get $group families] {
            dict for {member count} [ortho::rows::counts [dict get $family rows]] {
                dict incr counts $member $count
            }
        }
    }
    return $counts
}

proc choose_over {lengths} {
    set saved $ortho::ota_layout::row_lengths
    set ortho::ota_layout::row_lengths $lengths
    try {
        return [ortho::ota_layout::choose $::core $::pair_params]
    } finally {
        set ortho::ota_layout::row_lengths $saved
    }
}

# MEMBERS
test layout-members {fingers of one member gather under its name} -body {
    list [dict size $members] [dict get $members SINKP] [dict get $members CASPN]
} -result {20 {12 fold_p ibias vss vss sg13_hv_nmos 0.8 2.0} {17 out_n vcp drop_n vdd sg13_hv_pmos 0.5 2.0}}

test layout-members-dummy {a cell that already holds dummies is an error} -body {
    ortho::ota_layout::members [extended {kind mos name XDUM1 model sg13_hv_nmos d vss g vss s vss b vss w 2.0 l 0.8 ng 1}]
} -returnCodes error -match glob -result {instance XDUM1: the plan is made from the OTA without its dummies*}

test layout-members-name {an instance without a number is an error} -body {
    ortho::ota_layout::members [extended {kind mos name XSINKP model sg13_hv_nmos d fold_p g ibias s vss b vss w 2.0 l 0.8 ng 1}]
} -returnCodes error -result {instance XSINKP is not a member name followed by a number}

test layout-members-unlike {a finger unlike the others of its member is an error} -body {
    ortho::ota_layout::members [extended {kind mos name XSINKP99 model sg13_hv_nmos d fold_p g ibias s vss b vss w 2.0 l 1.0 ng 1}]
} -returnCodes error -result {instance XSINKP99 differs from the other fingers of SINKP}

test layout-members-garbled {an instance without its width fails} -body {
    ortho::ota_layout::members [extended {kind mos name XSINKP99 model sg13_hv_nmos d fold_p g ibias s vss b vss l 0.8 ng 1}]
} -returnCodes error -match glob -result *

# PLAN OF THE BUILT SIZING
test layout-plan-groups {four groups bottom to top, each ring on its supply} -body {
    lmap group [dict get $plan groups] {
        dict with group {list $name $kind $ring}
    }
} -result {{n_fold nmos vss} {n_casc nmos vss} {p_casc pmos vdd} {p_src pmos vdd}}

test layout-plan-places-all {every finger of every member is placed once} -body {
    set faults {}
    set counts [plan_counts $plan]
    dict for {member shape} $members {
        if {![dict exists $counts $member] || [dict get $counts $member] != [lindex $shape 0]} {
            lappend faults $member
        }
    }
    list $faults [expr {[dict size $counts] - 1}]
} -result {{} 20}

test layout-plan-families {each member sits in the family of its device, L and W, with rows} -body {
    set faults {}
    foreach group [dict get $plan groups] {
        foreach family [dict get $group families] {
            if {[llength [dict get $family rows]] == 0} {
                lappend faults "[dict get $group name]: a family without rows"
            }
            dict for {member count} [ortho::rows::counts [dict get $family rows]] {
                if {$member eq "dummy"} continue
                lassign [dict get $members $member] count drain gate source bulk model l w
                if {[list $model $l $w] ne [list [dict get $family device] [dict get $family l] [dict get $family w]]} {
                    lappend faults $member
                }
            }
        }
    }
    set faults
} -result {}

test layout-plan-family-rows {the families' device, L and count of rows at a 34 um row} -body {
    lmap group [dict get $plan groups] {
        lmap family [dict get $group families] {
            dict with family {list $device $l [llength $rows]}
        }
    }
} -result {{{sg13_hv_nmos 0.8 2}} {{sg13_hv_nmos 1.5 6} {sg13_hv_nmos 5 1}} {{sg13_hv_pmos 0.5 2} {sg13_hv_pmos 5 1}} {{sg13_hv_pmos 0.6 2} {sg13_hv_pmos 0.5 1}}}

test layout-plan-row-length {no segment holds more fingers than its row length allows} -body {
    set faults {}
    foreach group [dict get $plan groups] {
        foreach family [dict get $group families] {
            set most [ortho::ota_layout::most [dict get $family l] 34.0]
            foreach row [dict get $family rows] {
                foreach segment $row {
                    if {[llength $segment] - 2 > $most} {
                        lappend faults "[dict get $family device] [dict get $family l]: [llength $segment]"
                    }
                }
            }
        }
    }
    set faults
} -result {}

# BAD CELLS
test layout-plan-missing-member {a group's member that the OTA lacks is an error} -body {
    set cell $core
    dict set cell instances [lsearch -all -inline -not -regexp [dict get $core instances] {name XREF[0-9]+ }]
    ortho::ota_layout::plan $cell 34.0
} -returnCodes error -result {the OTA has no member REF for group n_fold}

test layout-plan-unknown-member {a member in no group is an error} -body {
    ortho::ota_layout::plan [extended {kind mos name XSPARE1 model sg13_hv_nmos d vss g vss s vss b vss w 2.0 l 0.8 ng 1}] 34.0
} -returnCodes error -result {member SPARE of the OTA is in no group of the layout}

test layout-plan-bulk {a member whose bulk is not its ring's net is an error} -body {
    ortho::ota_layout::plan [altered CASNP b fold_p] 34.0
} -returnCodes error -result {member CASNP has its bulk on fold_p, not on the ring's vss}

test layout-plan-kind {a PMOS member in an NMOS group is an error} -body {
    ortho::ota_layout::plan [altered SINKN model sg13_hv_pmos] 34.0
} -returnCodes error -result {member SINKN is a sg13_hv_pmos, not for the nmos group n_fold}

test layout-plan-kind-other {a device outside the kit's two is an error that names the member} -body {
    ortho::ota_layout::plan [altered SINKN model sg13_lv_nmos] 34.0
} -returnCodes error -match glob -result {*SINKN*}

test layout-plan-width {a width the generator does not draw is an error} -body {
    ortho::ota_layout::plan [altered TAIL w 3.0] 34.0
} -returnCodes error -result {finger width 3.0 um is not one the generator draws (2.0, 4.0 um)}

test layout-plan-width-edge {the wider drawn width plans} -body {
    set counts [plan_counts [ortho::ota_layout::plan [altered TAIL w 4.0] 34.0]]
    dict get $counts TAIL
} -result 24

# CHOICE OF ROW LENGTH
test layout-choose-least {the choice has the least area over the row lengths} -body {
    set least {}
    foreach length $ortho::ota_layout::row_lengths {
        set area [lindex [ortho::ota_layout::estimate [ortho::ota_layout::plan $core $length] $pair_params] 0]
        if {$least eq "" || $area < $least} {
            set least $area
        }
    }
    lassign [ortho::ota_layout::choose $core $pair_params] chosen area
    set drawn [lindex [ortho::ota_layout::estimate $chosen $pair_params] 0]
    list [expr {abs($area - $least) < 1e-9}] [expr {abs($drawn - $least) < 1e-9}]
} -result {1 1}

# Several lengths tie at the least area; the shorter wins in either order
test layout-choose-reversed {the row lengths in reverse order give the same plan and area} -body {
    lassign [choose_over $ortho::ota_layout::row_lengths] forward forward_area
    lassign [choose_over [lreverse $ortho::ota_layout::row_lengths]] backward backward_area
    list [expr {$forward eq $backward}] [expr {abs($forward_area - $backward_area) < 1e-9}]
} -result {1 1}

test layout-choose-two {of two lengths of unequal area, either order picks the smaller} -body {
    set short [lindex [ortho::ota_layout::estimate [ortho::ota_layout::plan $core 16.0] $pair_params] 0]
    set long [lindex [ortho::ota_layout::estimate [ortho::ota_layout::plan $core 34.0] $pair_params] 0]
    set expected [expr {$short < $long ? "16.0 [format %.2f $short]" : "34.0 [format %.2f $long]"}]
    set picks [lmap lengths {{16.0 34.0} {34.0 16.0}} {
        lassign [choose_over $lengths] chosen area
        list [dict get $chosen row_length] [format %.2f $area]
    }]
    list [expr {abs($short - $long) > 1.0}] [expr {[lindex $picks 0] eq $expected}] [expr {[lindex $picks 1] eq $expected}]
} -result {1 1 1}

# DUMMIES
test layout-dummies-count {one dummy device for each dummy of the plan} -body {
    set chosen [lindex [ortho::ota_layout::choose $core $pair_params] 0]
    set devices [ortho::ota_layout::dummies $chosen]
    set names [lmap device $devices {dict get $device name}]
    list [llength $devices] [dict get [plan_counts $chosen] dummy] [llength [lsort -unique $names]]
} -result {46 46 46}

test layout-dummies-shorted {each dummy shorts its strip and has its gate on the ring's net} -body {
    set faults {}
    foreach device [ortho::ota_layout::dummies $plan] {
        dict with device {
            if {$d ne $s || $g ne $b || $b ni {vss vdd}} {
                lappend faults $name
            }
        }
    }
    set faults
} -result {}

test layout-dummies-families {dummies take the device, L and W of their family} -body {
    set shapes {}
    foreach device [ortho::ota_layout::dummies $plan] {
        dict with device {
            dict incr shapes "$model $l $w"
        }
    }
    set shapes
} -result {{sg13_hv_nmos 0.8 2.0} 4 {sg13_hv_nmos 1.5 2.0} 24 {sg13_hv_nmos 5 2.0} 2 {sg13_hv_pmos 0.5 2.0} 10 {sg13_hv_pmos 5 2.0} 2 {sg13_hv_pmos 0.6 2.0} 4}

# OUTLINE PIECES
test layout-most {fingers a row takes, never fewer than 4} -body {
    list [ortho::ota_layout::most 0.5 34.0] [ortho::ota_layout::most 5 16.0]
} -result {38 4}

test layout-outside {NWell past a PMOS ring, the tap's oxide past an NMOS ring} -body {
    list [ortho::ota_layout::outside pmos] [ortho::ota_layout::outside nmos]
} -result {0.62 0.27}

test layout-spine-lines {the pair's six lines, then the rest with wider supplies} -body {
    set lines [ortho::ota_layout::spine_lines $plan]
    set wide [lmap line $lines {
        lassign $line net width
        if {$width < 1.0} continue
        set net
    }]
    list [llength $lines] [lmap line [lrange $lines 0 6] {lindex $line 0}] $wide
} -result {18 {in_p in_n fold_n fold_p tail tail_well vss} {vss vdd}}

test layout-pair-size {the pair's outline and its NWell} -body {
    lmap value [ortho::ota_layout::pair_size $pair_params] {format %.2f $value}
} -result {56.06 13.48 0.62}

test layout-pair-width {a pair of a width not drawn is an error} -body {
    ortho::ota_layout::pair_size [dict replace $pair_params w 1.0]
} -returnCodes error -result {finger width 1.0 um is not one the generator draws (2.0, 4.0 um)}

# ESTIMATE AGAINST THE DRAWN OUTLINE
set outline_script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print("%.4f %.4f" % (box.width(), box.height()))
}

test layout-estimate-gds {the estimate is within 1 % of the outline of build/gds/ota.gds} -body {
    if {![file exists $ota_gds]} {
        error "$ota_gds is missing: generate the OTA's layout first"
    }
    lassign [run $python -c $outline_script $ota_gds] status output
    if {$status != 0} {
        error "the outline of $ota_gds can't be read: $output"
    }
    lassign $output drawn_width drawn_height
    lassign [ortho::ota_layout::choose $core $pair_params] chosen area width height
    set faults {}
    foreach what {area width height} estimated [list $area $width $height] \
            drawn [list [expr {$drawn_width * $drawn_height}] $drawn_width $drawn_height] {
        if {abs($estimated - $drawn) > 0.01 * $drawn} {
            lappend faults [format {%s %.2f estimated, %.2f drawn} $what $estimated $drawn]
        }
    }
    set faults
} -result {}

cleanupTests
