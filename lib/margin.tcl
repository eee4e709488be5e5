package provide ortho::margin 1.0
package require ortho::runs
package require ortho::params

namespace eval ::ortho::margin {
    namespace export read_probe return_ratio margin least states loop_report

    # Columns the loop bench writes with wrdata, one file per state and mode
    variable columns {
        frequency re_va_v im_va_v re_vb_v im_vb_v re_ip_v im_ip_v
        re_va_i im_va_i re_vb_i im_vb_i re_ip_i im_ip_i
    }
    variable least_lines 10  ;# fewest data lines of a sweep
    variable start_phase 45.0  ;# deg from 0 at the lowest frequency
    variable modes {dm cm}
}

# PROBE FILES
proc ::ortho::margin::read_probe {path} {
    variable columns
    variable least_lines
    if {![file exists $path]} {
        error "probe file $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "probe file $path can't be read: $channel"
    }
    set status [catch {read $channel} text]
    close $channel
    if {$status} {
        error "probe file $path can't be read: $text"
    }

    set lines [split [string trimright $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[join $header] ne [join $columns]} {
        error "probe file $path line 1: header '[join $header]' is not the columns '[join $columns]'"
    }

    set probe [dict create]
    foreach name $columns {
        dict set probe $name {}
    }
    set number 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "probe file $path line $number: [llength $values] fields, expected [llength $columns]"
        }
        foreach name $columns value $values {
            if {![ortho::params::decimal $value]} {
                error "probe file $path line $number: $name '$value' is not a number"
            }
            dict lappend probe $name $value
        }
        set frequency [lindex $values 0]
        if {$frequency <= 0} {
            error "probe file $path line $number: frequency $frequency is not positive"
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "probe file $path line $number: frequency $frequency Hz does not rise above $previous Hz"
        }
        set previous $frequency
    }

    set count [expr {$number - 1}]
    if {$count < $least_lines} {
        error "probe file $path holds $count data lines, fewer than $least_lines"
    }
    return $probe
}

# RETURN RATIO
# (a + jb) / (c + jd), scaled by the larger part of the divisor so that small
# divisors do not underflow to zero
proc ::ortho::margin::quotient {a b c d} {
    if {$c == 0 && $d == 0} {
        error "division by zero"
    }
    if {abs($c) >= abs($d)} {
        set r [expr {double($d) / $c}]
        set divisor [expr {$c + $d * $r}]
        return [list [expr {($a + $b * $r) / $divisor}] [expr {($b - $a * $r) / $divisor}]]
    }
    set r [expr {double($c) / $d}]
    set divisor [expr {$c * $r + $d}]
    return [list [expr {($a * $r + $b) / $divisor}] [expr {($b * $r - $a) / $divisor}]]
}

proc ::ortho::margin::return_ratio {probe} {
    variable columns
    foreach name $columns {
        if {![dict exists $probe $name]} {
            error "probe data has no column $name"
        }
    }
    set count [llength [dict get $probe frequency]]
    foreach name $columns {
        if {[llength [dict get $probe $name]] != $count} {
            error "probe column $name holds [llength [dict get $probe $name]] values, frequency holds $count"
        }
    }

    set points {}
    foreach frequency [dict get $probe frequency] \
            re_va [dict get $probe re_va_v] im_va [dict get $probe im_va_v] \
            re_vb [dict get $probe re_vb_v] im_vb [dict get $probe im_vb_v] \
            re_ip [dict get $probe re_ip_i] im_ip [dict get $probe im_ip_i] {
        if {$re_vb == 0 && $im_vb == 0} {
            error "return ratio at $frequency Hz: vb_v is zero"
        }
        if {$re_ip == -1 && $im_ip == 0} {
            error "return ratio at $frequency Hz: ip_i is -1"
        }
        lassign [quotient [expr {-$re_va}] [expr {-$im_va}] $re_vb $im_vb] re_tv im_tv
        lassign [quotient [expr {-$re_ip}] [expr {-$im_ip}] [expr {$re_ip + 1.0}] $im_ip] re_ti im_ti
        set re_top [expr {$re_tv * $re_ti - $im_tv * $im_ti - 1.0}]
        set im_top [expr {$re_tv * $im_ti + $im_tv * $re_ti}]
        set re_bottom [expr {$re_tv + $re_ti + 2.0}]
        set im_bottom [expr {$im_tv + $im_ti}]
        if {$re_bottom == 0 && $im_bottom == 0} {
            error "return ratio at $frequency Hz: Tv + Ti + 2 is zero"
        }
        set ratio [quotient $re_top $im_top $re_bottom $im_bottom]
        if {[ortho::runs::not_finite $ratio] ne ""} {
            error "return ratio at $frequency Hz is not finite: [join $ratio { }]"
        }
        lappend points [list $frequency {*}$ratio]
    }
    return $points
}

# PHASE MARGIN
proc ::ortho::margin::margin {points} {
    variable start_phase
    if {[llength $points] < 2} {
        error "a margin needs at least 2 points of T, got [llength $points]"
    }

    # GAIN AND UNWRAPPED PHASE
    set degrees [expr {180.0 / acos(-1.0)}]
    set frequencies {}
    set gains {}
    set phases {}
    foreach point $points {
        if {[llength $point] != 3 || [ortho::runs::not_finite $point] ne ""} {
            error "point '$point' is not {frequency re im}"
        }
        lassign $point frequency re im
        if {$frequency <= 0 || ([llength $frequencies] > 0 && $frequency <= [lindex $frequencies end])} {
            error "frequency $frequency Hz is not positive or does not rise above the one before"
        }
        set size [expr {hypot($re, $im)}]
        if {$size == 0} {
            error "|T| is zero at $frequency Hz"
        }
        set raw [expr {atan2($im, $re) * $degrees}]
        if {[llength $phases] == 0} {
            set phase $raw
        } else {
            set step [expr {$raw - $last_raw}]
            set phase [expr {[lindex $phases end] + $step - 360.0 * round($step / 360.0)}]
        }
        set last_raw $raw
        lappend frequencies $frequency
        lappend gains [expr {20.0 * log10($size)}]
        lappend phases $phase
    }

    # SWEEP LIMITS
    set low [lindex $gains 0]
    if {$low < 0} {
        error [format "no loop gain: |T| is %.4g dB at the lowest frequency %.6g Hz" $low [lindex $frequencies 0]]
    }
    if {abs([lindex $phases 0]) > $start_phase} {
        error [format "not negative feedback: T has a phase of %.4g deg at the lowest frequency %.6g Hz" \
            [lindex $phases 0] [lindex $frequencies 0]]
    }
    # A sweep that ends at exactly 0 dB, coming up from below, ends on a rising crossing.
    set last_level 1
    foreach gain [lreverse $gains] {
        if {$gain != 0} {
            set last_level [expr {$gain > 0 ? 1 : -1}]
            break
        }
    }
    if {[lindex $gains end] > 0 || ([lindex $gains end] == 0 && $last_level < 0)} {
        error [format "no crossover inside the sweep: |T| is still %.4g dB at the top frequency %.6g Hz" \
            [lindex $gains end] [lindex $frequencies end]]
    }

    # CROSSINGS
    # A point at exactly 0 dB is a crossing of its own; the spans either side of it are not.
    set crossings {}
    set count [llength $gains]
    for {set i 0} {$i < $count} {incr i} {
        set gain [lindex $gains $i]
        if {$gain == 0} {
            lappend crossings [list [lindex $frequencies $i] [lindex $phases $i]]
            continue
        }
        if {$i + 1 == $count} break
        set next [lindex $gains $i+1]
        if {$next == 0 || ($gain > 0) == ($next > 0)} continue
        set fraction [expr {$gain / ($gain - $next)}]
        set low_log [expr {log([lindex $frequencies $i])}]
        set high_log [expr {log([lindex $frequencies $i+1])}]
        set frequency [expr {exp($low_log + $fraction * ($high_log - $low_log))}]
        set phase [expr {[lindex $phases $i] + $fraction * ([lindex $phases $i+1] - [lindex $phases $i])}]
        lappend crossings [list $frequency $phase]
    }

    set result ""
    foreach crossing $crossings {
        lassign $crossing frequency phase
        set margin [expr {180.0 + $phase}]
        if {$result eq "" || $margin < [dict get $result pm_deg]} {
            set result [dict create crossover_hz $frequency pm_deg $margin low_gain_db $low]
        }
    }
    if {$result eq ""} {
        error "no crossing of |T| = 1 found"
    }
    return $result
}

# Least margin over states given as {state {crossover_hz .. pm_deg ..} ...}
proc ::ortho::margin::least {margins} {
    if {[dict size $margins] == 0} {
        error "no states to take the least margin of"
    }
    set result ""
    dict for {state figures} $margins {
        foreach key {pm_deg crossover_hz} {
            if {![dict exists $figures $key]} {
                error "state $state has no $key"
            }
            if {![ortho::runs::finite [dict get $figures $key]]} {
                error "state $state: $key '[dict get $figures $key]' is not a number"
            }
        }
        if {$result eq "" || [dict get $figures pm_deg] < [dict get $result pm_deg]} {
            set result [dict create state $state pm_deg [dict get $figures pm_deg] \
                crossover_hz [dict get $figures crossover_hz]]
        }
    }
    return $result
}

# STATES
# Margins of every state and mode from the bench's files in folder:
# {dm {state {crossover_hz .. pm_deg .. low_gain_db ..} ...} cm {...}}
proc ::ortho::margin::states {folder states} {
    variable modes
    if {[llength $states] == 0} {
        error "no loop states to report"
    }
    set found [dict create]
    foreach mode $modes {
        dict set found $mode {}
    }
    foreach state $states {
        # the state is part of a figure name and of a file name
        if {![regexp {^\w+$} $state]} {
            error "loop state '$state' is not letters, digits and underscores"
        }
        if {[dict exists $found dm $state]} {
            error "loop state $state is given twice"
        }
        foreach mode $modes {
            set path [file join $folder loop_${state}_$mode.txt]
            if {[catch {margin [return_ratio [read_probe $path]]} result]} {
                error "state $state $mode: $result"
            }
            dict set found $mode $state $result
        }
    }
    return $found
}

# REPORT
# Lines for the sign-off log: "name = value" figures and "*" comments
proc ::ortho::margin::loop_report {folder states} {
    variable modes
    set found [states $folder $states]
    set lines {}
    foreach state $states {
        foreach mode $modes {
            set result [dict get $found $mode $state]
            lappend lines [format "pm_%s_%s_deg = %.6g" $mode $state [dict get $result pm_deg]]
            lappend lines [format "ugf_%s_%s_hz = %.6g" $mode $state [dict get $result crossover_hz]]
        }
    }

    set dm [least [dict get $found dm]]
    set cm [least [dict get $found cm]]
    foreach {mode worst} [list dm $dm cm $cm] {
        lappend lines [format "* least %s margin in %s at %.6g Hz" $mode [dict get $worst state] \
            [dict get $worst crossover_hz]]
    }
    lappend lines [format "diff_pm_deg = %.6g" [dict get $dm pm_deg]]
    lappend lines [format "cm_pm_deg = %.6g" [dict get $cm pm_deg]]
    return $lines
}
