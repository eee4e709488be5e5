source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::sizer
package require ortho::integrator
package require ortho::switch_layout

set sizing_file [file join $root build integrator sizing.tcl]

# Parts of a small sizing: single fingers but for two of input and four of
# the PMOS pre-charge switch
set parts {
    cmfb {sense 7 refresh 7}
    switches {
        input {device sg13_hv_nmos l 0.45 fingers 2}
        feedback {device sg13_hv_nmos l 0.45 fingers 1}
        track {device sg13_hv_nmos l 0.45 fingers 1}
        dump {device sg13_hv_nmos l 0.45 fingers 1}
        preset_low {device sg13_hv_nmos l 0.45 fingers 1}
        preset_high {device sg13_hv_pmos l 0.4 fingers 4}
        refresh_out {device sg13_hv_nmos l 0.45 fingers 1}
        refresh_gate {device sg13_hv_nmos l 0.45 fingers 1}
    }
    delay_l 2.0
}
set switches [ortho::integrator::switches_cell $parts]
set cmfb [ortho::integrator::sc_cmfb_cell $parts]

proc parts_with {key value} {
    set result $::parts
    dict set result {*}$key $value
    return $result
}

# A cell with one key set on every instance whose name matches a pattern
proc altered {cell pattern key value} {
    set instances {}
    foreach instance [dict get $cell instances] {
        if {[regexp $pattern [dict get $instance name]]} {
            dict set instance $key $value
        }
        lappend instances $instance
    }
    dict set cell instances $instances
    return $cell
}

proc without {cell name} {
    dict set cell instances [lmap instance [dict get $cell instances] {
        if {[dict get $instance name] eq $name} continue
        set instance
    }]
    return $cell
}

proc extended {cell instance} {
    dict lappend cell instances $instance
    return $cell
}

# Finger counts of every member in a plan, dummies under dummy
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

# Fingers of each MOS member in a cell description, a logic device under its
# whole name
proc cell_counts {cell} {
    set logic [dict get $ortho::switch_layout::cells [dict get $cell cell] logic]
    set counts [dict create]
    foreach instance [dict get $cell instances] {
        if {[dict get $instance kind] ne "mos"} continue
        set name [string range [dict get $instance name] 1 end]
        if {$name ni $logic} {
            regexp {^(.*[A-Z])[0-9]+$} $name -> name
        }
        dict incr counts $name
    }
    return $counts
}

proc family_of {plan role} {
    foreach group [dict get $plan groups] {
        foreach family [dict get $group families] {
            if {[dict get $family role] eq $role} {
                return $family
            }
        }
    }
    error "no family $role"
}

proc swapped {name} {
    if {[regexp {^(.*)_([pn])$} $name -> stem side]} {
        return ${stem}_[string map {p n n p} $side]
    }
    return $name
}

# A row seen from the other side with its sides exchanged: each net's _p and
# _n swapped, and the P and N at the end of each member's name
proc exchanged {row} {
    lreverse [lmap segment $row {
        lmap finger [ortho::switch_layout::mirror $segment] {
            lassign $finger member gate left right
            if {$member ne "dummy"} {
                set member [string range $member 0 end-1][string map {P N N P} [string index $member end]]
            }
            list $member [swapped $gate] [swapped $left] [swapped $right]
        }
    }]
}

# Switch rows of a plan that are not their own mirror image
proc unmirrored {plan switches} {
    set faults {}
    foreach role $switches {
        set row [lindex [dict get [family_of $plan $role] rows] 0]
        if {[exchanged $row] ne $row} {
            lappend faults $role
        }
    }
    return $faults
}

# Places in a plan where two neighbouring fingers don't meet on one strip net
proc broken_strips {plan} {
    set faults {}
    foreach group [dict get $plan groups] {
        foreach family [dict get $group families] {
            foreach row [dict get $family rows] {
                foreach segment $row {
                    for {set index 1} {$index < [llength $segment]} {incr index} {
                        if {[lindex $segment [expr {$index - 1}] 3] ne [lindex $segment $index 2]} {
                            lappend faults "[dict get $family role] at $index"
                        }
                    }
                }
            }
        }
    }
    return $faults
}

proc close_to {first second} {
    return [expr {abs($first - $second) < 1e-6}]
}

# ONE FINGER A SIDE
test switch-row-one {a switch of one finger a side: a segment each, the N side the mirror of the P side} -body {
    dict get [family_of [ortho::switch_layout::plan $cmfb] R1T] rows
} -result {{{{dummy vss vocm vocm} {R1TP cm1 vocm top_p} {dummy vss top_p top_p}} {{dummy vss top_n top_n} {R1TN cm1 top_n vocm} {dummy vss vocm vocm}}}}

test switch-row-one-dummies {the four dummies of a one-finger switch short their strips, gates on vss} -body {
    set plan [ortho::switch_layout::plan $cmfb]
    lmap device [lrange [ortho::switch_layout::dummies $plan] 0 3] {
        dict with device {list $name $model $d $g $s $b $l $w}
    }
} -result {{XDUM1 sg13_hv_nmos vocm vss vocm vss 0.45 2.0} {XDUM2 sg13_hv_nmos top_p vss top_p vss 0.45 2.0} {XDUM3 sg13_hv_nmos top_n vss top_n vss 0.45 2.0} {XDUM4 sg13_hv_nmos vocm vss vocm vss 0.45 2.0}}

test switch-row-one-mirror {the one-finger row equals itself seen from the other side} -body {
    set row [lindex [dict get [family_of [ortho::switch_layout::plan $cmfb] R1T] rows] 0]
    list [expr {[exchanged $row] eq $row}] [lindex [exchanged $row] 0 1]
} -result {1 {R1TP cm1 vocm top_p}}

test switch-mirror-helper {a row that is not its own mirror image is told apart} -body {
    set row {{{dummy vss a_p a_p} {XP g a_p b_p} {dummy vss b_p b_p}} {{dummy vss a_n a_n} {XN g a_n b_n} {dummy vss b_n b_n}}}
    expr {[exchanged $row] eq $row}
} -result 0

# UNEQUAL SIDES
test switch-unequal-p {a P side with one finger more is an error} -body {
    ortho::switch_layout::plan [extended $cmfb {kind mos name XR1TP2 model sg13_hv_nmos d top_p g cm1 s vocm b vss w 2.0 l 0.45 ng 1}]
} -returnCodes error -result {switch R1T: R1TP has 2 fingers and R1TN 1, the two sides must be equal}

test switch-unequal-n {an N side with one finger more is an error} -body {
    ortho::switch_layout::plan [extended $switches {kind mos name XINN3 model sg13_hv_nmos d amp_n g run s vg_n b vss w 2.0 l 0.45 ng 1}]
} -returnCodes error -result {switch IN: INP has 2 fingers and INN 3, the two sides must be equal}

test switch-equal-two {two fingers a side plan, with the sides mirrored} -body {
    set cell [ortho::integrator::sc_cmfb_cell [parts_with {switches refresh_out fingers} 2]]
    set plan [ortho::switch_layout::plan $cell]
    list [dict get [plan_counts $plan] R1TP] [dict get [plan_counts $plan] R1TN] [unmirrored $plan {R1T R2T}]
} -result {2 2 {}}

test switch-unlike-sides {sides of one switch with unequal L are an error} -body {
    ortho::switch_layout::plan [altered $switches {^XFBN[0-9]+$} l 0.5]
} -returnCodes error -result {switch FB: FBP is a sg13_hv_nmos 0.45 2.0 and FBN a sg13_hv_nmos 0.5 2.0, the two sides must be alike}

# EVERY MEMBER ONCE
test switch-members-once {every finger of both cells of the sizing is placed once} -body {
    set design [ortho::sizer::read_sizing $sizing_file]
    set result {}
    foreach cell [list [ortho::integrator::switches_cell [dict get $design parts]] \
            [ortho::integrator::sc_cmfb_cell [dict get $design parts]]] {
        set counts [plan_counts [ortho::switch_layout::plan $cell]]
        set dummies [dict get $counts dummy]
        dict unset counts dummy
        lappend result [expr {[lsort -stride 2 $counts] eq [lsort -stride 2 [cell_counts $cell]]}]
    }
    set result
} -result {1 1}

test switch-members-small {member and dummy counts of both cells of the small sizing} -body {
    lmap cell [list $switches $cmfb] {
        set plan [ortho::switch_layout::plan $cell]
        set counts [plan_counts $plan]
        list [expr {[dict size $counts] - 1}] [dict get $counts dummy] [llength [ortho::switch_layout::dummies $plan]] \
            [expr {[lsort -stride 2 [dict remove $counts dummy]] eq [lsort -stride 2 [cell_counts $cell]]}]
    }
} -result {{26 32 32 1} {8 16 16 1}}

test switch-dummies-unique {dummy names are unique, each shorts its strip with its gate on the ring} -body {
    set plan [ortho::switch_layout::plan $switches]
    set faults {}
    set names {}
    foreach device [ortho::switch_layout::dummies $plan] {
        dict with device {
            lappend names $name
            if {$d ne $s || $g ne $b || $b ne [expr {$model eq "sg13_hv_pmos" ? "vdd" : "vss"}]} {
                lappend faults $name
            }
        }
    }
    list $faults [llength $names] [llength [lsort -unique $names]]
} -result {{} 32 32}

test switch-capacitors-once {the four capacitors sit once each, P side left and mirrored} -body {
    lmap cap [dict get [ortho::switch_layout::plan $cmfb] capacitors] {
        dict with cap {list $member $plus $minus $side}
    }
} -result {{CSP vcmfb out_p P} {CRP gate_p top_p P} {CRN gate_n top_n N} {CSN vcmfb out_n N}}

# MIRROR IMAGES
test switch-mirror-rows {every switch row of both cells is its own mirror image} -body {
    list [unmirrored [ortho::switch_layout::plan $switches] {TRK DMP IN FB}] \
        [unmirrored [ortho::switch_layout::plan $cmfb] {R1T R1B R2T R2B}]
} -result {{} {}}

test switch-mirror-odd {three and four fingers a side stay mirror images} -body {
    set three [ortho::switch_layout::plan [ortho::integrator::switches_cell [parts_with {switches feedback fingers} 3]]]
    set four [ortho::switch_layout::plan [ortho::integrator::switches_cell [parts_with {switches track fingers} 4]]]
    list [unmirrored $three FB] [unmirrored $four TRK] [broken_strips $three] [broken_strips $four]
} -result {{} {} {} {}}

test switch-mirror-places {capacitors and their drops sit at mirror places about the axis} -body {
    set frame [ortho::switch_layout::frame [ortho::switch_layout::plan $cmfb]]
    set axis [dict get $frame axis]
    set caps [dict get $frame capacitors]
    set faults {}
    foreach left [lrange $caps 0 1] right [lreverse [lrange $caps 2 3]] {
        foreach key {x bottom_x top_x} {
            if {![close_to [expr {$axis - [dict get $left $key]}] [expr {[dict get $right $key] - $axis}]]} {
                lappend faults "[dict get $left member] $key"
            }
        }
    }
    set faults
} -result {}

test switch-pre-charge-rows {the two pre-charge switches take a row each, one in each ring} -body {
    set plan [ortho::switch_layout::plan $switches]
    lmap group [dict get $plan groups] {
        list [dict get $group kind] [lmap family [dict get $group families] {
            if {![string match PRE* [dict get $family role]]} continue
            list [dict get $family role] [llength [dict get $family rows]]
        }]
    }
} -result {{nmos {{PREP 1}}} {pmos {{PREN 1}}}}

test switch-logic-chains {the phase logic shares its strips: two runs of L 0.45 NMOS, one of the delay NMOS} -body {
    set plan [ortho::switch_layout::plan $switches]
    set result {}
    foreach group [dict get $plan groups] {
        foreach family [dict get $group families] {
            if {[dict get $family role] ne "logic"} continue
            lappend result [list [dict get $family device] [dict get $family l] [llength [lindex [dict get $family rows] 0]]]
        }
    }
    list $result [broken_strips $plan]
} -result {{{sg13_hv_nmos 0.45 2} {sg13_hv_nmos 2.0 1} {sg13_hv_pmos 0.4 2} {sg13_hv_pmos 2.0 1}} {}}

test switch-chains-ring {devices that close a loop make one run} -body {
    ortho::switch_layout::chains {{A g1 x y} {B g2 y z} {C g3 z x}}
} -result {{{A g1 x y} {B g2 y z} {C g3 z x}}}

# ESTIMATE BY HAND
# sc_cmfb of the small sizing. Spine: vss 1.2, eleven lines of 0.3 and eleven
# gaps of 0.4: 8.9, then 1.2 to x0 = 10.1. Capacitor row: four plates of
# 7 + 2 x 0.6 and three gaps of 1.0: 35.8 um, wider than the ring, so the axis
# is at 10.1 + 17.9 = 28.0 and the right edge at 45.9. Each row is 3.68 um
# (gate track top 2.0 + 0.3 + 0.45 + 0.6 + 0.15 = 3.5 over the diffusion, the
# cell 0.18 under it), four with three gaps of 0.8 and the ring's 2 x 1.62:
# 20.36. Seven tracks at 0.6 above it, the last at 24.56; the MIM's lower edge
# 0.15 + 0.6 + 3.95 above that at 29.26 and the Metal5 top at 29.26 + 7.6 =
# 36.86; the tap's oxide 0.27 below the ring.
test switch-estimate-hand {the sc_cmfb outline against a hand calculation} -body {
    lassign [ortho::switch_layout::estimate [ortho::switch_layout::plan $cmfb]] area width height
    list [format %.3f $width] [format %.3f $height] [format %.3f $area] \
        [close_to $area [expr {45.9 * (36.86 + 0.27)}]]
} -result {45.900 37.130 1704.267 1}

# 20 fingers and two dummies a side make the ring 2 x (22 x 0.83 + 0.3) + 1.2
# + 3.24 = 41.56 um wide, wider than the 35.8 um of the capacitor row: the axis
# at 10.1 + 20.78 = 30.88 and the right edge 20.78 + 0.27 further at 51.93. The
# capacitor row's 45.9 um stands when it is the wider.
test switch-estimate-widest {the wider of the ring and the capacitor row sets the width, whichever it is} -body {
    set wide [ortho::switch_layout::plan [ortho::integrator::sc_cmfb_cell [parts_with {switches refresh_out fingers} 20]]]
    set narrow [ortho::switch_layout::plan $cmfb]
    lmap plan [list $wide $narrow] {
        format %.3f [lindex [ortho::switch_layout::estimate $plan] 1]
    }
} -result {51.930 45.900}

test switch-estimate-frame {the frame's outline gives the estimate, the axis between the rings' sides} -body {
    set plan [ortho::switch_layout::plan $switches]
    set frame [ortho::switch_layout::frame $plan]
    lassign [dict get $frame outline] left bottom right top
    lassign [ortho::switch_layout::estimate $plan] area width height
    set centred [lmap ring [dict get $frame rings] {
        lassign $ring x0 y0 x1 y1
        close_to [expr {($x0 + $x1) / 2.0}] [dict get $frame axis]
    }]
    list [close_to $area [expr {($right - $left) * ($top - $bottom)}]] $centred [format %.2f $bottom]
} -result {1 {1 1} -0.27}

# BAD CELLS
test switch-missing-side {a switch without its N side is an error} -body {
    ortho::switch_layout::plan [without $switches XTRKN1]
} -returnCodes error -result {int_switches has no member TRKN for switch TRK}

test switch-missing-logic {a phase logic device that is missing is an error} -body {
    ortho::switch_layout::plan [without $switches XNORP2]
} -returnCodes error -result {int_switches has no logic device XNORP2}

test switch-missing-capacitor {a capacitor that is missing is an error} -body {
    ortho::switch_layout::plan [without $cmfb XCRN]
} -returnCodes error -result {sc_cmfb has no capacitor XCRN}

test switch-unknown-member {a member the plan has no place for is an error} -body {
    ortho::switch_layout::plan [extended $switches {kind mos name XSPARE1 model sg13_hv_nmos d vss g vss s vss b vss w 2.0 l 0.45 ng 1}]
} -returnCodes error -result {member SPARE of int_switches has no place in its layout}

test switch-unknown-capacitor {a capacitor the plan has no place for is an error} -body {
    ortho::switch_layout::plan [extended $cmfb {kind cap name XCX model cap_cmim plus a minus b w 7 l 7}]
} -returnCodes error -result {capacitor XCX of sc_cmfb has no place in its layout}

test switch-garbled-width {an instance without its width is an error} -body {
    set cell $switches
    dict set cell instances [lmap instance [dict get $cell instances] {
        if {[dict get $instance name] eq "XDMPP1"} {
            dict unset instance w
        }
        set instance
    }]
    ortho::switch_layout::plan $cell
} -returnCodes error -result {instance XDMPP1 has no w}

test switch-garbled-name {an instance whose name ends in no number is an error} -body {
    ortho::switch_layout::plan [extended $cmfb {kind mos name XR1TP model sg13_hv_nmos d top_p g cm1 s vocm b vss w 2.0 l 0.45 ng 1}]
} -returnCodes error -result {instance XR1TP is not a member name followed by a number}

test switch-garbled-finger {a finger unlike the others of its member is an error} -body {
    ortho::switch_layout::plan [extended $switches {kind mos name XPREN5 model sg13_hv_pmos d vg_n g ron_b s vrst_n b vdd w 2.0 l 0.5 ng 1}]
} -returnCodes error -result {instance XPREN5 differs from the other fingers of PREN}

test switch-garbled-kind {an instance of a kind the layout does not draw is an error} -body {
    ortho::switch_layout::plan [extended $cmfb {kind res name XR1 model rppd plus a minus b w 1 l 2}]
} -returnCodes error -result {instance XR1 is a res, which the sc_cmfb layout does not draw}

test switch-garbled-cell {a cell without instances is an error} -body {
    ortho::switch_layout::plan {cell sc_cmfb ports {}}
} -returnCodes error -result {the cell description has no instances}

test switch-unknown-cell {a cell of another name is an error} -body {
    ortho::switch_layout::plan [dict replace $cmfb cell ota]
} -returnCodes error -result {no switch layout for cell 'ota' (known: int_switches, sc_cmfb)}

test switch-with-dummies {a cell that already holds its dummies is an error} -body {
    ortho::switch_layout::plan [ortho::integrator::drawn $cmfb]
} -returnCodes error -result {instance XDUM1: the plan is made from the cell without its dummies}

test switch-duplicate-logic {a logic device named twice is an error} -body {
    ortho::switch_layout::plan [extended $switches {kind mos name XNORN1 model sg13_hv_nmos d run g rst s vss b vss w 2.0 l 0.45 ng 1}]
} -returnCodes error -result {instance XNORN1 appears twice}

test switch-bulk {a member whose bulk is not its ring's net is an error} -body {
    ortho::switch_layout::plan [altered $cmfb {^XR2B[PN][0-9]+$} b vocm]
} -returnCodes error -result {member R2BP has its bulk on vocm, not on the ring's vss}

test switch-pmos-without-vdd {a PMOS switch in sc_cmfb, which has no vdd port, is an error} -body {
    ortho::switch_layout::plan [ortho::integrator::sc_cmfb_cell [parts_with {switches refresh_gate} {device sg13_hv_pmos l 0.4 fingers 1}]]
} -returnCodes error -result {the pmos ring of sc_cmfb is tied to vdd, which is not a port of the cell}

test switch-other-device {a device outside the kit's two is an error that names the member} -body {
    ortho::switch_layout::plan [altered $switches {^XTRKINVN$} model sg13_lv_nmos]
} -returnCodes error -result {member TRKINVN is a sg13_lv_nmos, which the layout does not draw (drawn: sg13_hv_nmos, sg13_hv_pmos)}

test switch-width {a width the generator does not draw is an error, the wider drawn one plans} -body {
    set wide [plan_counts [ortho::switch_layout::plan [altered $switches {^XDMP[PN][0-9]+$} w 4.0]]]
    list [dict get $wide DMPP] [catch {ortho::switch_layout::plan [altered $switches {^XDMP[PN][0-9]+$} w 3.0]} message] $message
} -result {1 1 {finger width 3.0 um is not one the generator draws (2.0, 4.0 um)}}

test switch-capacitors-unlike {matched capacitors of unequal size are an error} -body {
    ortho::switch_layout::plan [altered $cmfb {^XCSN$} w 8]
} -returnCodes error -result {capacitors XCSP and XCSN are not alike (cap_cmim 7 7 and cap_cmim 8 7)}

test switch-capacitor-least {a capacitor of 5.2 um plans, 5 nm less is too small for its drops} -body {
    set cell [ortho::integrator::sc_cmfb_cell [parts_with {cmfb sense} 5.2]]
    list [llength [dict get [ortho::switch_layout::plan $cell] capacitors]] \
        [catch {ortho::switch_layout::plan [ortho::integrator::sc_cmfb_cell [parts_with {cmfb sense} 5.195]]} message] $message
} -result {4 1 {capacitor XCSP of 5.195 x 5.195 um: each side must be 5.20 to 30.0 um, the least that its plates' drops need and the most the kit's generator draws}}

test switch-capacitor-most {a capacitor of 30 um plans, 5 nm more is over the kit's generator} -body {
    set cell [ortho::integrator::sc_cmfb_cell [parts_with {cmfb refresh} 30.0]]
    list [llength [dict get [ortho::switch_layout::plan $cell] capacitors]] \
        [catch {ortho::switch_layout::plan [ortho::integrator::sc_cmfb_cell [parts_with {cmfb refresh} 30.005]]} message] $message
} -result {4 1 {capacitor XCRP of 30.005 x 30.005 um: each side must be 5.20 to 30.0 um, the least that its plates' drops need and the most the kit's generator draws}}

test switch-capacitor-garbled {a capacitor side that is not a number is an error} -body {
    ortho::switch_layout::plan [ortho::integrator::sc_cmfb_cell [parts_with {cmfb sense} 7u]]
} -returnCodes error -result {capacitor XCSP has a side of '7u', not a number}

test switch-port-unused {a port on no device is an error} -body {
    set cell $cmfb
    dict lappend cell ports {spare in}
    ortho::switch_layout::plan $cell
} -returnCodes error -result {port spare of sc_cmfb is on no device of its layout}

# SPINE
test switch-spine {ports first in their order, then the inner nets; supplies wider} -body {
    set plan [ortho::switch_layout::plan $cmfb]
    set wide [lmap line [ortho::switch_layout::spine_lines $plan] {
        lassign $line net width
        if {$width < 1.0} continue
        set net
    }]
    list [dict get $plan spine] $wide
} -result {{out_p out_n vcmfb vocm ibias cm1 cm2 vss top_p top_n gate_p gate_n} vss}

# ESTIMATE AGAINST THE DRAWN OUTLINES
set outline_script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
if cell is None:
    sys.exit("no cell " + sys.argv[2])
box = cell.dbbox()
print("%.4f %.4f" % (box.width(), box.height()))
}

foreach {name builder} {int_switches switches_cell sc_cmfb sc_cmfb_cell} {
    test switch-estimate-gds-$name "the estimate is within 1 % of the outline of build/gds/$name.gds" -body {
        set gds [file join $root build gds $name.gds]
        if {![file exists $gds]} {
            error "$gds is missing: generate the layout of $name first"
        }
        lassign [run $python -c $outline_script $gds $name] status output
        if {$status != 0} {
            error "the outline of $gds can't be read: $output"
        }
        lassign $output drawn_width drawn_height
        set design [ortho::sizer::read_sizing $sizing_file]
        set plan [ortho::switch_layout::plan [ortho::integrator::$builder [dict get $design parts]]]
        lassign [ortho::switch_layout::estimate $plan] area width height
        set faults {}
        foreach what {area width height} estimated [list $area $width $height] \
                drawn [list [expr {$drawn_width * $drawn_height}] $drawn_width $drawn_height] {
            if {abs($estimated - $drawn) > 0.01 * $drawn} {
                lappend faults [format {%s %.2f estimated, %.2f drawn} $what $estimated $drawn]
            }
        }
        set faults
    } -result {}
}

cleanupTests
