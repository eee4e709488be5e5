package provide ortho::ota_layout 1.0
package require ortho::rows
package require ortho::pair

# Floorplan of the OTA's layout from its schematic description (ortho::ota::cell):
# which group each finger's member goes to, the families of one device, L and
# W in each group, and their finger plans. The Magic generator layout/ota.tcl
# draws what this returns; the tests read it without Magic.
namespace eval ::ortho::ota_layout {
    namespace export plan members

    # Groups bottom to top: each a guard ring of one kind tied to one net, and
    # the members it holds. A member is an instance name without its number.
    variable groups {
        n_fold {kind nmos ring vss off vss members {SINKP SINKN CMFBP CMFBN REF SFEED TFEED CPFEED}}
        n_casc {kind nmos ring vss off vss members {CASNP CASNN CNDIODE}}
        p_casc {kind pmos ring vdd off vdd members {CASPP CASPN CPDIODE}}
        p_src  {kind pmos ring vdd off vdd members {SRCP SRCN SDIODE CNFEED TAIL TDIODE}}
    }
    # Spine lines after the six that continue the input pair's
    variable spine {vss vdd out_p out_n drop_p drop_n ibias vcmfb vbt vbp vcn vcp}
    # Lengths (um) a family's rows may be cut to; the floorplan takes the one
    # of least area
    variable row_lengths {}
    for {set length 16} {$length <= 96} {incr length 2} {
        lappend row_lengths [expr {double($length)}]
    }
    variable kinds {sg13_hv_nmos nmos sg13_hv_pmos pmos}
}

# Members of a cell description: name -> {count drain gate source bulk model l w}
proc ::ortho::ota_layout::members {cell} {
    set result [dict create]
    foreach instance [dict get $cell instances] {
        if {[dict get $instance kind] ne "mos"} continue
        set name [dict get $instance name]
        if {[string match XDUM* $name]} {
            error "instance $name: the plan is made from the OTA without its dummies (ortho::ota::core)"
        }
        if {![regexp {^X([A-Z]+?)([0-9]+)$} $name -> member number]} {
            error "instance $name is not a member name followed by a number"
        }
        set shape [list [dict get $instance d] [dict get $instance g] [dict get $instance s] \
            [dict get $instance b] [dict get $instance model] [dict get $instance l] [dict get $instance w]]
        if {[dict exists $result $member]} {
            if {[lrange [dict get $result $member] 1 end] ne $shape} {
                error "instance $name differs from the other fingers of $member"
            }
            dict set result $member [list [expr {[lindex [dict get $result $member] 0] + 1}] {*}$shape]
        } else {
            dict set result $member [list 1 {*}$shape]
        }
    }
    return $result
}

# Fingers a row of one family takes at a row length
proc ::ortho::ota_layout::most {l row_length} {
    return [expr {max(4, int($row_length / ($l + [ortho::rows::kit pitch_over_l])))}]
}

# The plan of least area over the row lengths: {plan area width height}
proc ::ortho::ota_layout::choose {cell pair_params} {
    variable row_lengths
    set best {}
    foreach length $row_lengths {
        set plan [plan $cell $length]
        lassign [estimate $plan $pair_params] area width height
        # the shorter rows on a tie, whatever the order of the lengths
        if {$best eq "" || $area < [lindex $best 1] - 1e-9
                || ($area < [lindex $best 1] + 1e-9 && $length < [dict get [lindex $best 0] row_length])} {
            set best [list $plan $area $width $height]
        }
    }
    return $best
}

# Groups {name kind ring families} with the families' rows cut to a row
# length (um), the spine's nets and the row length
proc ::ortho::ota_layout::plan {cell row_length} {
    variable groups
    variable spine
    variable kinds
    set members [members $cell]
    set placed {}
    set result {}
    dict for {name group} $groups {
        set families [dict create]
        foreach member [dict get $group members] {
            if {![dict exists $members $member]} {
                error "the OTA has no member $member for group $name"
            }
            lassign [dict get $members $member] count drain gate source bulk model l w
            if {![dict exists $kinds $model]} {
                error "member $member is a $model, which the layout does not draw (drawn: [join [dict keys $kinds] {, }])"
            }
            if {[dict get $kinds $model] ne [dict get $group kind]} {
                error "member $member is a $model, not for the [dict get $group kind] group $name"
            }
            if {$bulk ne [dict get $group ring]} {
                error "member $member has its bulk on $bulk, not on the ring's [dict get $group ring]"
            }
            set w [ortho::rows::check_width $w]
            dict lappend families [list $model $l $w] [list $member $count $drain $gate $source]
            lappend placed $member
        }
        set drawn {}
        dict for {key family_members} $families {
            lassign $key model l w
            lappend drawn [dict create device $model l $l w $w \
                rows [ortho::rows::plan $family_members [dict get $group off] [most $l $row_length]]]
        }
        lappend result [dict create name $name kind [dict get $group kind] ring [dict get $group ring] families $drawn]
    }
    foreach member [dict keys $members] {
        if {$member ni $placed} {
            error "member $member of the OTA is in no group of the layout"
        }
    }
    return [dict create groups $result spine $spine row_length $row_length]
}

# The dummies of a plan as kit devices of the cell description: each shorts
# the strip at its row end and has its gate on the group's off net
proc ::ortho::ota_layout::dummies {plan} {
    return [ortho::rows::dummies [dict get $plan groups]]
}

# Lines of the OTA's spine {net width}: the six that continue the input pair's,
# then the rest, the supplies wider
proc ::ortho::ota_layout::spine_lines {plan} {
    set nets {}
    foreach net {in_p in_n fold_n fold_p tail tail_well} {
        lappend nets [list $net [ortho::rows::rule line_w]]
    }
    foreach net [dict get $plan spine] {
        lappend nets [list $net [ortho::rows::rule [expr {$net in {vdd vss} ? "rail_w" : "line_w"}]]]
    }
    return $nets
}

# Outline of the input_pair cell {width height well}: its spine of six lines,
# its ring, and the NWell past the ring of a PMOS pair
proc ::ortho::ota_layout::pair_size {params} {
    set family [dict create device [dict get $params device] l [dict get $params l] \
        w [ortho::rows::check_width [dict get $params w]] rows [ortho::pair::rows [dict get $params fingers]]]
    lassign [ortho::rows::group_size [list $family]] width height
    set spine [ortho::rows::spine_width [lmap net {ga gb da db s b} {list $net [ortho::rows::rule line_w]}]]
    set well [outside [expr {[dict get $params device] eq "sg13_hv_pmos" ? "pmos" : "nmos"}]]
    return [list [expr {$spine + [ortho::rows::rule spine_gap] + $width}] $height $well]
}

# How far a group's outline reaches past its ring: NWell or the tap's oxide
proc ::ortho::ota_layout::outside {kind} {
    if {$kind eq "pmos"} {
        return [expr {max([ortho::rows::rule well_over], [ortho::rows::kit oxide_over])}]
    }
    return [ortho::rows::kit oxide_over]
}

# Area (um2) of the OTA's outline as the generator draws it from a plan and
# the pair's parameters: the spine and the groups' column, the pair on top,
# NWell included; {area width height}
proc ::ortho::ota_layout::estimate {plan pair_params} {
    set x0 [expr {[ortho::rows::spine_width [spine_lines $plan]] + [ortho::rows::rule spine_gap]}]
    set right 0.0
    set y 0.0
    foreach group [dict get $plan groups] {
        lassign [ortho::rows::group_size [dict get $group families]] width height
        set well [outside [dict get $group kind]]
        set right [expr {max($right, $x0 + $width + $well)}]
        set y [expr {$y + $height + [ortho::rows::rule group_gap]}]
    }
    lassign [pair_size $pair_params] pair_width pair_height pair_well
    set right [expr {max($right, $pair_width + $pair_well)}]
    set top [expr {$y + $pair_height + $pair_well}]
    set bottom [expr {-[outside [dict get [lindex [dict get $plan groups] 0] kind]]}]
    set height [expr {$top - $bottom}]
    return [list [expr {$right * $height}] $right $height]
}
