package provide ortho::rows 1.0

# A finger is {member gate left right}, the nets of its gate and of the strips
# on either side; neighbouring fingers of a segment share the strip between them.
namespace eval ::ortho::rows {
    namespace export widths check_width interleave class_plan cut segment plan dummies

    # Finger widths (um) that the generator draws
    variable widths {2.0 4.0}
    # Most fingers in one segment, its two dummies not counted
    variable max_fingers 32

    # DRAWING RULES AND PITCHES (um), shared by the Magic generators and the
    # area estimate
    variable geometry {
        via          0.30
        strip_w      0.26
        track_w      0.30
        track_pitch  0.60
        line_w       0.30
        rail_w       1.20
        line_gap     0.40
        gate_rise    0.45
        segment_gap  1.20
        row_gap      0.80
        ring_w       0.62
        ring_cont    0.34
        ring_margin  1.00
        well_over    0.62
        group_gap    3.00
        spine_gap    1.20
    }
    # The kit generator's device of nf fingers with one contact column and a
    # gate contact on top, measured from its cells: strip pitch L + 0.38, the
    # diffusion nf pitches + 0.30 long, strips 0.07 inside the diffusion's top
    # and bottom, the gate contact's Metal1 top 0.30 over the diffusion, and
    # the cell's outline (NWell for PMOS) below and above the diffusion; the
    # thick-gate oxide that Magic writes around a guard ring's tap.
    # The generator checks each device it draws against these.
    variable kit {
        pitch_over_l  0.38
        diffusion_ends 0.30
        strip_inset   0.07
        pad_over      0.30
        below {sg13_hv_nmos 0.18 sg13_hv_pmos 0.62}
        above {sg13_hv_nmos 0.37 sg13_hv_pmos 0.62}
        oxide_over    0.27
    }
}

proc ::ortho::rows::rule {name} {
    variable geometry
    return [dict get $geometry $name]
}

proc ::ortho::rows::kit {name {device ""}} {
    variable kit
    if {$device eq ""} {
        return [dict get $kit $name]
    }
    return [dict get $kit $name $device]
}

# Tracks of a row's strips and gates: {sd_nets gate_nets}, in order of first appearance
proc ::ortho::rows::row_nets {segments} {
    set sd {}
    set gate {}
    foreach segment $segments {
        foreach net [strips $segment] {
            if {$net ni $sd} {
                lappend sd $net
            }
        }
        foreach net [gates $segment] {
            if {$net ni $gate} {
                lappend gate $net
            }
        }
    }
    return [list $sd $gate]
}

# Size of a drawn row {width height}, as the generator draws it: its segments
# side by side, the strip tracks from the top of the strips down, the gate
# tracks above the gate contacts
proc ::ortho::rows::row_size {device l w segments} {
    lassign [row_nets $segments] sd gate
    set pitch [expr {$l + [kit pitch_over_l]}]
    set width [expr {([llength $segments] - 1) * [rule segment_gap]}]
    foreach segment $segments {
        set width [expr {$width + [llength $segment] * $pitch + [kit diffusion_ends]}]
    }
    # y from the diffusion's bottom edge
    set strip_top [expr {$w - [kit strip_inset]}]
    set lowest [expr {$strip_top - [rule via] / 2.0 - ([llength $sd] - 1) * [rule track_pitch] - [rule via] / 2.0}]
    set pad_top [expr {$w + [kit pad_over]}]
    set highest [expr {$pad_top + [rule gate_rise] + ([llength $gate] - 1) * [rule track_pitch] + [rule track_w] / 2.0}]
    set bottom [expr {min($lowest, -[kit below $device])}]
    set top [expr {max($highest, $w + [kit above $device])}]
    return [list $width [expr {$top - $bottom}]]
}

# Size of a guard-ringed group of families {device l w rows}: the ring's outer
# edges {width height}, and the NWell's overhang on each side for PMOS
proc ::ortho::rows::group_size {families} {
    set width 0.0
    set height [expr {-[rule row_gap]}]
    foreach family $families {
        foreach segments [dict get $family rows] {
            lassign [row_size [dict get $family device] [dict get $family l] [dict get $family w] $segments] \
                row_width row_height
            set width [expr {max($width, $row_width)}]
            set height [expr {$height + $row_height + [rule row_gap]}]
        }
    }
    set edge [expr {2 * ([rule ring_w] + [rule ring_margin])}]
    return [list [expr {$width + $edge}] [expr {$height + $edge}]]
}

# Width of a spine of lines {net width}
proc ::ortho::rows::spine_width {nets} {
    set width [expr {-[rule line_gap]}]
    foreach item $nets {
        set width [expr {$width + [lindex $item 1] + [rule line_gap]}]
    }
    return $width
}

proc ::ortho::rows::widths {} {
    variable widths
    return $widths
}

proc ::ortho::rows::check_width {width} {
    variable widths
    if {![string is double -strict $width]} {
        error "finger width '$width' is not a number (drawn: [join $widths {, }] um)"
    }
    foreach drawn $widths {
        if {abs($width - $drawn) < 1e-9} {
            return $drawn
        }
    }
    error "finger width $width um is not one the generator draws ([join $widths {, }] um)"
}

# Names in a sequence that is its own mirror image: half of each member's units
# spread evenly over the left half, the odd units in the middle, and the left
# half reversed on the right. counts: {name units ...}
proc ::ortho::rows::interleave {counts} {
    set names {}
    set halves {}
    set middle {}
    foreach {name units} $counts {
        if {![string is entier -strict $units] || $units < 0} {
            error "member $name: unit count '$units' is not a whole number"
        }
        lappend names $name
        lappend halves [expr {$units / 2}]
        if {$units % 2} {
            lappend middle $name
        }
    }
    set total 0
    foreach half $halves {
        incr total $half
    }
    set placed [lrepeat [llength $names] 0]
    set left {}
    for {set position 0} {$position < $total} {incr position} {
        set best -1
        set best_lag 0
        foreach half $halves done $placed index [lsearch -all $names *] {
            if {$done >= $half} continue
            set lag [expr {double($half) * ($position + 1) / $total - $done}]
            if {$best < 0 || $lag > $best_lag + 1e-12} {
                set best $index
                set best_lag $lag
            }
        }
        lappend left [lindex $names $best]
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return [concat $left $middle [lreverse $left]]
}

# Fingers of one source class: members {name count drain gate source}, all on
# one source net. Returns {fingers extra}: the fingers in one run, and the
# single fingers that found no end of it, each a run of its own.
proc ::ortho::rows::class_plan {members} {
    set counts {}
    set singles {}
    set source ""
    foreach member $members {
        lassign $member name count drain gate member_source
        if {![string is entier -strict $count] || $count < 1} {
            error "member $name: finger count '$count' is not a positive whole number"
        }
        if {$source eq ""} {
            set source $member_source
        } elseif {$member_source ne $source} {
            error "member $name: source $member_source in the class of source $source"
        }
        set info($name) [list $drain $gate]
        lappend counts $name [expr {$count / 2}]
        if {$count % 2} {
            lappend singles $name
        }
    }
    # Two members with an odd unit can't both sit in the middle and keep the
    # run its own mirror image: the second one's unit goes to the two ends as
    # single fingers, where the ends are not taken by odd finger counts
    set split ""
    if {[llength $singles] == 0} {
        set odd [lmap {name units} $counts {expr {$units % 2 ? $name : [continue]}}]
        if {[llength $odd] >= 2} {
            set split [lindex $odd 1]
            set index [lsearch -exact $counts $split]
            lset counts [expr {$index + 1}] [expr {[lindex $counts [expr {$index + 1}]] - 1}]
        }
    }
    set fingers {}
    foreach name [interleave $counts] {
        lassign $info($name) drain gate
        lappend fingers [list $name $gate $source $drain] [list $name $gate $drain $source]
    }
    if {$split ne ""} {
        lassign $info($split) drain gate
        set fingers [concat [list [list $split $gate $drain $source]] $fingers \
            [list [list $split $gate $source $drain]]]
    }
    set extra {}
    foreach name $singles index [lsearch -all $singles *] {
        lassign $info($name) drain gate
        switch -- $index {
            0 {lappend fingers [list $name $gate $source $drain]}
            1 {set fingers [linsert $fingers 0 [list $name $gate $drain $source]]}
            default {lappend extra [list [list $name $gate $source $drain]]}
        }
    }
    return [list $fingers $extra]
}

# A run of fingers cut into `pieces` pieces, as even as the units allow: a cut
# falls after the finger nearest the even place that ends on the run's source
# strip, the lower one on a tie, so that units of two fingers stay whole
proc ::ortho::rows::cut {fingers pieces most} {
    set count [llength $fingers]
    if {$count == 0} {
        return {}
    }
    set pieces [expr {min($pieces, $count)}]
    set source [lindex $fingers 0 2]
    set result {}
    set start 0
    for {set piece 1} {$piece < $pieces} {incr piece} {
        set even [expr {double($count) * $piece / $pieces}]
        set end [expr {int(round($even))}]
        set best ""
        foreach candidate [list [expr {int(floor($even))}] [expr {int(ceil($even))}] \
                [expr {int(floor($even)) - 1}] [expr {int(ceil($even)) + 1}]] {
            if {$candidate <= $start || $candidate >= $count || $candidate - $start > $most} continue
            if {[lindex $fingers [expr {$candidate - 1}] 3] ne $source} continue
            if {$best eq "" || abs($candidate - $even) < abs($best - $even) - 1e-9} {
                set best $candidate
            }
        }
        if {$best ne ""} {
            set end $best
        }
        if {$end > $start} {
            lappend result [lrange $fingers $start [expr {$end - 1}]]
            set start $end
        }
    }
    lappend result [lrange $fingers $start end]
    return $result
}

# A segment of fingers with its two dummies, checked: each shared strip has one net
proc ::ortho::rows::segment {fingers off} {
    for {set index 1} {$index < [llength $fingers]} {incr index} {
        set right [lindex $fingers [expr {$index - 1}] 3]
        set left [lindex $fingers $index 2]
        if {$right ne $left} {
            error "fingers [expr {$index}] and [expr {$index + 1}] would share a strip of nets $right and $left"
        }
    }
    set first [lindex $fingers 0 2]
    set last [lindex $fingers end 3]
    return [concat [list [list dummy $off $first $first]] $fingers [list [list dummy $off $last $last]]]
}

# Rows of one family (one device and one L): members {name count drain gate
# source}. Each source class is cut into pieces of at most `most` fingers;
# row k holds piece k of every class, side by side, the classes' order turned
# by one place from row to row, so that two classes alternate sides. Returns
# a list of rows, each a list of segments.
proc ::ortho::rows::plan {members off {most ""}} {
    variable max_fingers
    if {$most eq ""} {
        set most $max_fingers
    }
    if {![string is entier -strict $most] || $most < 2} {
        error "a segment must take at least 2 fingers, not '$most'"
    }
    if {[llength $members] == 0} {
        error "a family with no members has no rows"
    }
    set classes {}
    foreach member $members {
        if {[llength $member] != 5} {
            error "member '$member' is not {name count drain gate source}"
        }
        dict lappend classes [lindex $member 4] $member
    }
    # Two or more classes take a number of rows that they divide, so that each
    # class sits on the left and on the right equally often
    if {$most < 2 * [dict size $classes]} {
        error "a row of [dict size $classes] source classes takes at least [expr {2 * [dict size $classes]}] fingers, not $most"
    }
    set share [expr {$most / [dict size $classes]}]
    set runs {}
    set extras {}
    set needed 1
    dict for {source class} $classes {
        lassign [class_plan $class] fingers extra
        lappend runs $fingers
        lappend extras {*}$extra
        set needed [expr {max($needed, ([llength $fingers] + $share - 1) / $share)}]
    }
    set classes_n [llength $runs]
    if {$classes_n > 1 && $needed % $classes_n} {
        set needed [expr {$needed + $classes_n - $needed % $classes_n}]
    }
    # a cut moved to keep a unit whole can overfill a piece: take more pieces
    while 1 {
        set pieces [lmap fingers $runs {cut $fingers $needed $share}]
        set over 0
        foreach list $pieces {
            foreach piece $list {
                if {[llength $piece] > $share} {
                    set over 1
                }
            }
        }
        if {!$over} break
        incr needed $classes_n
    }
    set rows {}
    for {set row 0} {$row < $needed} {incr row} {
        set segments {}
        for {set turn 0} {$turn < $classes_n} {incr turn} {
            set list [lindex $pieces [expr {($turn + $row) % $classes_n}]]
            if {$row < [llength $list]} {
                lappend segments [segment [lindex $list $row] $off]
            }
        }
        lappend rows $segments
    }
    foreach fingers $extras {
        lappend rows [list [segment $fingers $off]]
    }
    return $rows
}

# Finger counts of each member in a plan, dummies under the name dummy
proc ::ortho::rows::counts {rows} {
    set counts [dict create]
    foreach row $rows {
        foreach segment $row {
            foreach finger $segment {
                dict incr counts [lindex $finger 0]
            }
        }
    }
    return $counts
}

# Nets of the strips and of the gates of one segment, left to right
proc ::ortho::rows::strips {segment} {
    set result [list [lindex $segment 0 2]]
    foreach finger $segment {
        lappend result [lindex $finger 3]
    }
    return $result
}

proc ::ortho::rows::gates {segment} {
    return [lmap finger $segment {lindex $finger 1}]
}

# Centroid of each member in a plan, in finger pitches from the middle of its
# row: {name {x row}} averaged over the member's fingers, rows stacked with
# each row's segments side by side
proc ::ortho::rows::centroids {rows} {
    set sums [dict create]
    foreach row $rows row_index [lsearch -all $rows *] {
        set positions {}
        set x 0
        foreach segment $row {
            foreach finger $segment {
                lappend positions [list [lindex $finger 0] $x]
                incr x
            }
            incr x
        }
        set middle [expr {($x - 2) / 2.0}]
        foreach item $positions {
            lassign $item name position
            if {$name eq "dummy"} continue
            dict lappend sums $name [list [expr {$position - $middle}] $row_index]
        }
    }
    set result [dict create]
    dict for {name points} $sums {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        dict set result $name [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
    }
    return $result
}

# The dummies of groups of families as kit devices of a cell description:
# each shorts the strip at its segment's end, its gate on the net the plan gave it
proc ::ortho::rows::dummies {groups} {
    set result {}
    set index 0
    foreach group $groups {
        foreach family [dict get $group families] {
            foreach row [dict get $family rows] {
                foreach segment $row {
                    foreach finger $segment {
                        lassign $finger member gate left right
                        if {$member ne "dummy"} continue
                        incr index
                        lappend result [dict create kind mos name XDUM$index model [dict get $family device] \
                            d $left g $gate s $right b [dict get $group ring] \
                            w [dict get $family w] l [dict get $family l] ng 1]
                    }
                }
            }
        }
    }
    return $result
}
