package provide ortho::switch_layout 1.0
package require ortho::rows
package require ortho::ota_layout

# Floorplans of int_switches and sc_cmfb from their schematic descriptions
# (ortho::integrator::switches_cell and sc_cmfb_cell): each switch a row whose
# two sides mirror each other about the cell's vertical axis, the phase logic in
# rows of its own, each device kind in one guard ring, and the sc_cmfb
# capacitors in a row along the top edge. The generators layout/int_switches.tcl
# and layout/sc_cmfb.tcl draw what this returns; the tests read it without Magic.
namespace eval ::ortho::switch_layout {
    namespace export plan dummies estimate frame members capacitors mirror spine_lines

    # Members of each cell. A switch role names two members, the role with P
    # and with N, mirror images of each other. A capacitor role likewise.
    variable cells {
        int_switches {
            switches {TRK DMP IN FB}
            singles {PREP PREN}
            logic {TRKINVN TRKINVP DLY1N DLY1P DLY2N DLY2P NANDP1 NANDP2 NANDN1 NANDN2
                RONINVN RONINVP NORN1 NORN2 NORP1 NORP2}
            capacitors {}
        }
        sc_cmfb {
            switches {R1T R1B R2T R2B}
            singles {}
            logic {}
            capacitors {CS CR}
        }
    }
    # The pre-charge switches PREP (an NMOS to vrst_p) and PREN (a PMOS to
    # vrst_n) are different devices, so neither mirrors the other: each takes
    # a row of its own in the ring of its kind.

    # Rings bottom to top
    variable kinds {
        sg13_hv_nmos {kind nmos ring vss}
        sg13_hv_pmos {kind pmos ring vdd}
    }

    # CAPACITOR PLATES (um)
    # Each plate drops to a Metal2 track through a stack beside the other's
    # below the MIM: the top plate by a TopMetal1 tab, TopVia1 onto a Metal5
    # island, Via4, a Metal4 pad and Via3; the bottom plate by a Metal5 tab,
    # Via4, a Metal4 pad and Via3. Heights are down from the MIM's lower edge.
    variable plates {
        plate_over   0.60
        gap          1.00
        drop_offset  1.50
        tab_w        1.10
        top_tab_w    1.80
        top_tab_in   1.00
        top_tab_low  2.30
        topvia       0.62
        topvia_y     1.60
        island_top   1.20
        island_low   3.40
        via4_y       2.90
        via3_y       3.70
        pad_w        0.50
        pad_top      2.65
        pad_low      3.95
        band_gap     0.60
        least_side   5.20
        most_side    30.0
    }
}

proc ::ortho::switch_layout::plate {name} {
    variable plates
    return [dict get $plates $name]
}

proc ::ortho::switch_layout::layout_of {cell} {
    variable cells
    foreach key {cell instances ports} {
        if {![dict exists $cell $key]} {
            error "the cell description has no $key"
        }
    }
    set name [dict get $cell cell]
    if {![dict exists $cells $name]} {
        error "no switch layout for cell '$name' (known: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $name]
}

proc ::ortho::switch_layout::field {instance key} {
    if {![dict exists $instance $key]} {
        error "instance [dict get $instance name] has no $key"
    }
    return [dict get $instance $key]
}

# MOS members of a cell description: name -> {count drain gate source bulk
# model l w}. A switch's fingers are X<member><number>; a logic device is a
# member of its own under its whole name.
proc ::ortho::switch_layout::members {cell} {
    set layout [layout_of $cell]
    set result [dict create]
    foreach instance [dict get $cell instances] {
        if {![dict exists $instance name] || ![dict exists $instance kind]} {
            error "an instance without a name or kind: $instance"
        }
        set name [dict get $instance name]
        set kind [dict get $instance kind]
        if {$kind eq "cap"} continue
        if {$kind ne "mos"} {
            error "instance $name is a $kind, which the [dict get $cell cell] layout does not draw"
        }
        if {[string match XDUM* $name]} {
            error "instance $name: the plan is made from the cell without its dummies"
        }
        set shape {}
        foreach key {d g s b model l w} {
            lappend shape [field $instance $key]
        }
        set whole [string range $name 1 end]
        if {$whole in [dict get $layout logic]} {
            if {[dict exists $result $whole]} {
                error "instance $name appears twice"
            }
            dict set result $whole [list 1 {*}$shape]
            continue
        }
        if {![regexp {^X(.*[A-Z])([0-9]+)$} $name -> member number]} {
            error "instance $name is not a member name followed by a number"
        }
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

# Capacitors of a cell description: member -> {plus minus model w l}
proc ::ortho::switch_layout::capacitors {cell} {
    set result [dict create]
    foreach instance [dict get $cell instances] {
        if {![dict exists $instance kind] || [dict get $instance kind] ne "cap"} continue
        set name [dict get $instance name]
        if {![regexp {^X([A-Z0-9]+)$} $name -> member]} {
            error "capacitor $name is not X followed by its member name"
        }
        if {[dict exists $result $member]} {
            error "instance $name appears twice"
        }
        set shape {}
        foreach key {plus minus model w l} {
            lappend shape [field $instance $key]
        }
        dict set result $member $shape
    }
    return $result
}

# A segment as seen from the other side: its fingers in reverse order, each
# with its strips exchanged
proc ::ortho::switch_layout::mirror {segment} {
    lreverse [lmap finger $segment {
        lassign $finger member gate left right
        list $member $gate $right $left
    }]
}

# Fingers of one member with shared strips, its source on the outer ends
proc ::ortho::switch_layout::run {member shape} {
    lassign $shape count drain gate source
    return [lindex [ortho::rows::class_plan [list [list $member $count $drain $gate $source]]] 0]
}

# Logic devices {name gate a b} of one family in runs of shared diffusion:
# each run starts, where there is one, at a net of odd count and walks on
# through the first unused device on the net it stands on
proc ::ortho::switch_layout::chains {devices} {
    set unused [lsearch -all $devices *]
    set runs {}
    while {[llength $unused]} {
        set count [dict create]
        foreach index $unused {
            lassign [lindex $devices $index] name gate a b
            dict incr count $a
            dict incr count $b
        }
        set start ""
        foreach index $unused {
            lassign [lindex $devices $index] name gate a b
            foreach net [list $a $b] {
                if {[dict get $count $net] % 2} {
                    set start $net
                    break
                }
            }
            if {$start ne ""} break
        }
        if {$start eq ""} {
            set start [lindex $devices [lindex $unused 0] 2]
        }
        set fingers {}
        set net $start
        while 1 {
            set next ""
            foreach index $unused {
                lassign [lindex $devices $index] name gate a b
                if {$a eq $net} {
                    set next [list $index $name $gate $a $b]
                    break
                }
                if {$b eq $net} {
                    set next [list $index $name $gate $b $a]
                    break
                }
            }
            if {$next eq ""} break
            lassign $next index name gate left right
            lappend fingers [list $name $gate $left $right]
            set unused [lsearch -all -inline -not -exact $unused $index]
            set net $right
        }
        lappend runs $fingers
    }
    return $runs
}

# Kind and ring of a member's device, checked against its bulk and width
proc ::ortho::switch_layout::device {member shape} {
    variable kinds
    lassign $shape count drain gate source bulk model l w
    if {![dict exists $kinds $model]} {
        error "member $member is a $model, which the layout does not draw (drawn: [join [dict keys $kinds] {, }])"
    }
    set ring [dict get $kinds $model ring]
    if {$bulk ne $ring} {
        error "member $member has its bulk on $bulk, not on the ring's $ring"
    }
    ortho::rows::check_width $w
    return [dict get $kinds $model kind]
}

# The floorplan of int_switches or sc_cmfb: {cell ports groups capacitors spine}.
# groups bottom to top, each {name kind ring families}, a family {role device
# l w rows}; capacitors left to right, each {member plus minus w l side}.
proc ::ortho::switch_layout::plan {cell} {
    variable kinds
    set layout [layout_of $cell]
    set cell_name [dict get $cell cell]
    set ports [lmap port [dict get $cell ports] {lindex $port 0}]
    set members [members $cell]
    set placed {}
    set families [dict create]

    # SWITCHES
    foreach role [dict get $layout switches] {
        set sides {}
        foreach side {P N} {
            if {![dict exists $members $role$side]} {
                error "$cell_name has no member $role$side for switch $role"
            }
            lappend sides [dict get $members $role$side]
        }
        lassign $sides left right
        if {[lindex $left 0] != [lindex $right 0]} {
            error "switch $role: ${role}P has [lindex $left 0] fingers and ${role}N [lindex $right 0], the two sides must be equal"
        }
        if {[lrange $left 5 7] ne [lrange $right 5 7]} {
            error "switch $role: ${role}P is a [join [lrange $left 5 7]] and ${role}N a [join [lrange $right 5 7]], the two sides must be alike"
        }
        set kind [device ${role}P $left]
        device ${role}N $right
        set off [dict get $kinds [lindex $left 5] ring]
        set row [list [ortho::rows::segment [run ${role}P $left] $off] \
            [mirror [ortho::rows::segment [run ${role}N $right] $off]]]
        dict lappend families $kind [dict create role $role device [lindex $left 5] \
            l [lindex $left 6] w [ortho::rows::check_width [lindex $left 7]] rows [list $row]]
        lappend placed ${role}P ${role}N
    }
    foreach member [dict get $layout singles] {
        if {![dict exists $members $member]} {
            error "$cell_name has no member $member"
        }
        set shape [dict get $members $member]
        set kind [device $member $shape]
        set off [dict get $kinds [lindex $shape 5] ring]
        dict lappend families $kind [dict create role $member device [lindex $shape 5] \
            l [lindex $shape 6] w [ortho::rows::check_width [lindex $shape 7]] \
            rows [list [list [ortho::rows::segment [run $member $shape] $off]]]]
        lappend placed $member
    }

    # PHASE LOGIC
    # one row for each device, L and W, its runs side by side
    set logic [dict create]
    foreach member [dict get $layout logic] {
        if {![dict exists $members $member]} {
            error "$cell_name has no logic device X$member"
        }
        set shape [dict get $members $member]
        device $member $shape
        lassign $shape count drain gate source bulk model l w
        dict lappend logic [list $model $l [ortho::rows::check_width $w]] [list $member $gate $drain $source]
        lappend placed $member
    }
    dict for {key devices} $logic {
        lassign $key model l w
        set off [dict get $kinds $model ring]
        set row [lmap fingers [chains $devices] {ortho::rows::segment $fingers $off}]
        dict lappend families [dict get $kinds $model kind] \
            [dict create role logic device $model l $l w $w rows [list $row]]
    }

    dict for {member shape} $members {
        if {$member ni $placed} {
            error "member $member of $cell_name has no place in its layout"
        }
    }

    # GROUPS
    set groups {}
    dict for {model info} $kinds {
        set kind [dict get $info kind]
        if {![dict exists $families $kind]} continue
        set ring [dict get $info ring]
        if {$ring ni $ports} {
            error "the $kind ring of $cell_name is tied to $ring, which is not a port of the cell"
        }
        lappend groups [dict create name $kind kind $kind ring $ring families [dict get $families $kind]]
    }

    # CAPACITORS
    # Left to right the P side's roles, then the N side's in reverse order
    set caps [capacitors $cell]
    set placed_caps {}
    set left {}
    set right {}
    foreach role [dict get $layout capacitors] {
        set shapes {}
        foreach side {P N} {
            if {![dict exists $caps $role$side]} {
                error "$cell_name has no capacitor X$role$side"
            }
            lappend shapes [dict get $caps $role$side]
        }
        lassign $shapes p n
        if {[lrange $p 2 4] ne [lrange $n 2 4]} {
            error "capacitors X${role}P and X${role}N are not alike ([join [lrange $p 2 4]] and [join [lrange $n 2 4]])"
        }
        lassign $p plus minus model w l
        if {$model ne "cap_cmim"} {
            error "capacitor X${role}P is a $model, which the layout does not draw (drawn: cap_cmim)"
        }
        foreach value [list $w $l] {
            if {![string is double -strict $value]} {
                error "capacitor X${role}P has a side of '$value', not a number"
            }
            if {$value < [plate least_side] - 1e-9 || $value > [plate most_side] + 1e-9} {
                error [format "capacitor X%sP of %s x %s um: each side must be %.2f to %.1f um, the least that its plates' drops need and the most the kit's generator draws" \
                    $role $w $l [plate least_side] [plate most_side]]
            }
        }
        lappend left [list member ${role}P plus $plus minus $minus w $w l $l side P]
        set right [linsert $right 0 [list member ${role}N plus [lindex $n 0] minus [lindex $n 1] w $w l $l side N]]
        lappend placed_caps ${role}P ${role}N
    }
    dict for {member shape} $caps {
        if {$member ni $placed_caps} {
            error "capacitor X$member of $cell_name has no place in its layout"
        }
    }
    set capacitor_row [concat $left $right]

    # SPINE
    # The ports first, in their order, then the inner nets as they come
    set nets {}
    foreach group $groups {
        lappend nets [dict get $group ring]
        foreach family [dict get $group families] {
            foreach row [dict get $family rows] {
                lassign [ortho::rows::row_nets $row] sd gate
                lappend nets {*}$sd {*}$gate
            }
        }
    }
    foreach cap $capacitor_row {
        lappend nets [dict get $cap plus] [dict get $cap minus]
    }
    set spine {}
    foreach port $ports {
        if {$port ni $nets} {
            error "port $port of $cell_name is on no device of its layout"
        }
        lappend spine $port
    }
    foreach net $nets {
        if {$net ni $spine} {
            lappend spine $net
        }
    }
    return [dict create cell $cell_name ports $ports groups $groups capacitors $capacitor_row spine $spine]
}

# The dummies of a plan as kit devices of the cell description
proc ::ortho::switch_layout::dummies {plan} {
    return [ortho::rows::dummies [dict get $plan groups]]
}

# Lines of the spine {net width}, the supplies wider
proc ::ortho::switch_layout::spine_lines {plan} {
    lmap net [dict get $plan spine] {
        list $net [ortho::rows::rule [expr {$net in {vdd vss} ? "rail_w" : "line_w"}]]
    }
}

# Width of the capacitor row's Metal5
proc ::ortho::switch_layout::capacitor_row_width {plan} {
    set caps [dict get $plan capacitors]
    if {[llength $caps] == 0} {
        return 0.0
    }
    set width [expr {([llength $caps] - 1) * [plate gap]}]
    foreach cap $caps {
        set width [expr {$width + [dict get $cap w] + 2 * [plate plate_over]}]
    }
    return $width
}

# Places of everything the generator draws, shared with the estimate: the
# spine's end, the axis, each ring's outer corners {x0 y0 x1 y1}, the
# capacitors' tracks {net y} with their right end, each capacitor {member
# plus minus w l side x y bottom_x top_x} with (x, y) the middle of its MIM's
# lower edge, and the outline {left bottom right top}
proc ::ortho::switch_layout::frame {plan} {
    set spine_end [ortho::rows::spine_width [spine_lines $plan]]
    set x0 [expr {$spine_end + [ortho::rows::rule spine_gap]}]
    set half [expr {[capacitor_row_width $plan] / 2.0}]
    set sizes {}
    foreach group [dict get $plan groups] {
        set size [ortho::rows::group_size [dict get $group families]]
        lappend sizes $size
        set half [expr {max($half, [lindex $size 0] / 2.0)}]
    }
    set axis [expr {$x0 + $half}]

    set rings {}
    set y 0.0
    set right [expr {$axis + [capacitor_row_width $plan] / 2.0}]
    set top 0.0
    foreach group [dict get $plan groups] size $sizes {
        lassign $size width height
        set outside [ortho::ota_layout::outside [dict get $group kind]]
        lappend rings [list [expr {$axis - $width / 2.0}] $y [expr {$axis + $width / 2.0}] [expr {$y + $height}]]
        set right [expr {max($right, $axis + $width / 2.0 + $outside)}]
        set top [expr {$y + $height + $outside}]
        set y [expr {$y + $height + [ortho::rows::rule group_gap]}]
    }
    set bottom [expr {[llength $rings] ? -[ortho::ota_layout::outside [dict get [lindex [dict get $plan groups] 0] kind]] : 0.0}]

    # CAPACITOR ROW
    # Tracks in a band over the last ring, each from the spine to the last
    # drop so that both sides' plates see the same length of track
    set tracks {}
    set places {}
    set track_end 0.0
    set caps [dict get $plan capacitors]
    if {[llength $caps]} {
        set band [expr {[llength $rings] ? [lindex $rings end 3] : 0.0}]
        set nets {}
        foreach cap $caps {
            foreach net [list [dict get $cap plus] [dict get $cap minus]] {
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
        set index 0
        foreach net $nets {
            incr index
            lappend tracks [list $net [expr {$band + $index * [ortho::rows::rule track_pitch]}]]
        }
        set mim_y [expr {[lindex $tracks end 1] + [ortho::rows::rule track_w] / 2.0 + [plate band_gap] + [plate pad_low]}]
        set x [expr {$axis - [capacitor_row_width $plan] / 2.0}]
        foreach cap $caps {
            set middle [expr {$x + [plate plate_over] + [dict get $cap w] / 2.0}]
            set sign [expr {[dict get $cap side] eq "P" ? 1 : -1}]
            set cap [dict merge $cap [dict create x $middle y $mim_y \
                bottom_x [expr {$middle - $sign * [plate drop_offset]}] \
                top_x [expr {$middle + $sign * [plate drop_offset]}]]]
            lappend places $cap
            set track_end [expr {max($track_end, [dict get $cap bottom_x], [dict get $cap top_x])}]
            set x [expr {$x + [dict get $cap w] + 2 * [plate plate_over] + [plate gap]}]
        }
        set track_end [expr {$track_end + [ortho::rows::rule via] / 2.0}]
        set top [expr {$mim_y + [dict get [lindex $caps 0] l] + [plate plate_over]}]
    }
    return [dict create spine_end $spine_end x0 $x0 axis $axis rings $rings tracks $tracks \
        track_end $track_end capacitors $places outline [list 0.0 $bottom $right $top]]
}

# Area (um2) of the outline as the generator draws it, NWell and the tap's
# oxide included: {area width height}
proc ::ortho::switch_layout::estimate {plan} {
    lassign [dict get [frame $plan] outline] left bottom right top
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    return [list [expr {$width * $height}] $width $height]
}
