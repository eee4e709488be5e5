package provide ortho::linearity 1.0
package require ortho::runs
package require ortho::params

# The figures of the linearity and settling benches from the files their decks
# write: the least-squares line of held Vd against input charge, the largest
# distance of a frame from it, the zero level after full scale, and the error of
# Vd at the end of the gate against its settled value in hold.
namespace eval ::ortho::linearity {
    namespace export read_values read_frames fit zero_frame frames_report settling settling_report

    variable span_v 2.0        ;# differential full scale that nonlinearity_pct is a share of
    variable frame_keys {frame charge_pc vd_v cm_v}
    variable settling_keys {vd_zero_v vd_gate_v vd_hold_v}
    variable least_frames 3
    variable same_charge 1e-6  ;# relative: two charges this close are the same
}

# "name = value" lines of a bench's file, in order, as a list of name value pairs.
# Only plain decimals (ortho::params::decimal).
proc ::ortho::linearity::read_values {path what} {
    set text [ortho::params::read_text $path $what]
    set pairs {}
    set number 0
    foreach line [split [string trimright $text] \n] {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$what $path line $number: '$line' is not 'name = value'"
        }
        if {![ortho::params::decimal $value]} {
            error "$what $path line $number: $name '$value' is not a number"
        }
        lappend pairs $name $value
    }
    if {$number == 0} {
        error "$what $path is empty"
    }
    return $pairs
}

# FRAMES
# {frames N qfs_pc Q list {{frame 1 charge_pc .. vd_v .. cm_v ..} ...}}
proc ::ortho::linearity::read_frames {path} {
    variable frame_keys
    variable least_frames
    set pairs [read_values $path "frame file"]
    set head [lrange $pairs 0 3]
    if {[lindex $head 0] ne "frames" || [lindex $head 2] ne "qfs_pc"} {
        error "frame file $path does not start with 'frames = N' and 'qfs_pc = Q'"
    }
    set count [lindex $head 1]
    if {![string is entier -strict $count] || $count < $least_frames} {
        error "frame file $path: frames = $count, not a count of at least $least_frames"
    }
    set qfs [lindex $head 3]
    if {$qfs <= 0} {
        error "frame file $path: qfs_pc = $qfs is not positive"
    }
    set body [lrange $pairs 4 end]
    set size [llength $frame_keys]
    set frames {}
    for {set start 0} {$start < [llength $body]} {incr start [expr {2 * $size}]} {
        set group [lrange $body $start [expr {$start + 2 * $size - 1}]]
        set index [expr {[llength $frames] + 1}]
        set names [dict keys $group]
        if {[llength $group] != 2 * $size || $names ne $frame_keys} {
            error "frame file $path: frame $index holds '[join $names]', not '[join $frame_keys]'"
        }
        set number [dict get $group frame]
        if {$number != $index} {
            error "frame file $path: frame $index is missing (the next one is frame $number)"
        }
        dict set group frame $index
        lappend frames $group
    }
    if {[llength $frames] < $count} {
        error "frame file $path holds [llength $frames] frames, fewer than the $count the deck sets"
    }
    if {[llength $frames] > $count} {
        error "frame file $path holds [llength $frames] frames, more than the $count the deck sets"
    }
    return [dict create frames $count qfs_pc $qfs list $frames]
}

# LINE
# Least-squares line of vd_v against charge_pc over every frame, and the frame
# farthest from it: {gain_mv_per_pc .. zero_v .. nonlinearity_pct .. frame .. distance_v ..}
proc ::ortho::linearity::fit {frames} {
    variable span_v
    variable least_frames
    variable same_charge
    if {[llength $frames] < $least_frames} {
        error "[llength $frames] frames, fewer than the $least_frames a line and its distances need"
    }
    set n 0
    set sq 0.0
    set sv 0.0
    foreach frame $frames {
        foreach key {charge_pc vd_v} {
            if {![dict exists $frame $key] || ![ortho::runs::finite [dict get $frame $key]]} {
                error "frame [dict get $frame frame]: $key is missing or not a number"
            }
        }
        incr n
        set sq [expr {$sq + [dict get $frame charge_pc]}]
        set sv [expr {$sv + [dict get $frame vd_v]}]
    }
    set mq [expr {$sq / $n}]
    set mv [expr {$sv / $n}]
    set sqq 0.0
    set sqv 0.0
    set largest 0.0
    foreach frame $frames {
        set dq [expr {[dict get $frame charge_pc] - $mq}]
        set sqq [expr {$sqq + $dq * $dq}]
        set sqv [expr {$sqv + $dq * ([dict get $frame vd_v] - $mv)}]
        set largest [expr {max($largest, abs([dict get $frame charge_pc]))}]
    }
    if {$sqq <= ($same_charge * $largest) ** 2 * $n} {
        error "the frames hold one charge only, so no line can be fitted"
    }
    set slope [expr {$sqv / $sqq}]
    set zero [expr {$mv - $slope * $mq}]
    set worst ""
    foreach frame $frames {
        set distance [expr {[dict get $frame vd_v] - ($zero + $slope * [dict get $frame charge_pc])}]
        if {$worst eq "" || abs($distance) > abs([lindex $worst 1])} {
            set worst [list [dict get $frame frame] $distance]
        }
    }
    lassign $worst index distance
    return [dict create gain_mv_per_pc [expr {$slope * 1000.0}] zero_v $zero \
        nonlinearity_pct [expr {100.0 * abs($distance) / $span_v}] frame $index distance_v $distance]
}

# The zero-charge frame right after the full-scale frame; there must be one only
proc ::ortho::linearity::zero_frame {frames qfs_pc} {
    variable same_charge
    set found {}
    set previous ""
    foreach frame $frames {
        if {$previous ne "" && abs([dict get $previous charge_pc] - $qfs_pc) <= $same_charge * $qfs_pc
                && abs([dict get $frame charge_pc]) <= $same_charge * $qfs_pc} {
            lappend found $frame
        }
        set previous $frame
    }
    if {[llength $found] != 1} {
        error "the frames hold [llength $found] zero-charge frames right after a full-scale frame, not one"
    }
    return [lindex $found 0]
}

# The post script's lines for a run folder's linearity_frames.txt
proc ::ortho::linearity::frames_report {folder} {
    set read [read_frames [file join $folder linearity_frames.txt]]
    set frames [dict get $read list]
    set lines {}
    foreach frame $frames {
        set k [dict get $frame frame]
        foreach key {charge_pc vd_v cm_v} {
            lappend lines [format "frame_%d_%s = %.10g" $k $key [dict get $frame $key]]
        }
    }
    set line [fit $frames]
    set zero [zero_frame $frames [dict get $read qfs_pc]]
    lappend lines [format "gain_mv_per_pc = %.6f" [dict get $line gain_mv_per_pc]]
    lappend lines [format "fit_zero_v = %.7f" [dict get $line zero_v]]
    lappend lines [format "nonlinearity_pct = %.6f" [dict get $line nonlinearity_pct]]
    lappend lines [format "nonlinearity_frame = %d" [dict get $line frame]]
    lappend lines [format "zero_vd_v = %.7f" [dict get $zero vd_v]]
    return $lines
}

# SETTLING
# Error of Vd at the end of the gate against its settled value at the end of the
# hold, in % of the step that the charge makes from the zero level before it.
proc ::ortho::linearity::settling {values} {
    variable settling_keys
    foreach key $settling_keys {
        if {![dict exists $values $key]} {
            error "settling: $key is missing"
        }
        if {![ortho::runs::finite [dict get $values $key]]} {
            error "settling: $key '[dict get $values $key]' is not a number"
        }
    }
    dict with values {
        set step [expr {$vd_hold_v - $vd_zero_v}]
        if {abs($step) < 1e-3} {
            error "settling: the charge moves Vd by [format %.3g [expr {$step * 1000}]] mV, too little to settle against"
        }
        return [expr {100.0 * abs($vd_gate_v - $vd_hold_v) / abs($step)}]
    }
}

proc ::ortho::linearity::settling_report {folder} {
    variable settling_keys
    set path [file join $folder settling_values.txt]
    set pairs [read_values $path "settling file"]
    if {[dict keys $pairs] ne $settling_keys || [llength $pairs] != 2 * [llength $settling_keys]} {
        error "settling file $path holds '[join [dict keys $pairs]]', not '[join $settling_keys]'"
    }
    set lines {}
    foreach key $settling_keys {
        lappend lines [format "%s = %.10g" $key [dict get $pairs $key]]
    }
    lappend lines [format "settling_error_pct = %.6f" [settling $pairs]]
    return $lines
}
