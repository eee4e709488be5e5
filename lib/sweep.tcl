package provide ortho::sweep 1.0
package require ortho::limits
package require ortho::sizer

namespace eval ::ortho::sweep {
    namespace export limits_of run table
    variable units {
        supply_current mA dc_gain dB diff_phase_margin deg cm_phase_margin deg
        nonlinearity % hold_noise mV area um2
    }
}

# POINTS
# Limits from A to B in N even steps
proc ::ortho::sweep::limits_of {from to steps} {
    foreach {name value} [list --from $from --to $to] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {![string is entier -strict $steps]} {
        error "--steps '$steps' is not a whole number"
    }
    if {$steps < 2} {
        error "--steps $steps: a sweep needs at least 2 steps"
    }
    set result {}
    for {set index 0} {$index < $steps} {incr index} {
        lappend result [expr {$from + ($to - $from) * $index / double($steps - 1)}]
    }
    return $result
}

# The sense of a row, min or max, once the limits file holds it and the sizer predicts it
proc ::ortho::sweep::sense_of {row path limits} {
    set held [ortho::limits::rows $path]
    if {![dict exists $held $row]} {
        error "the limits file $path holds no row '$row'"
    }
    if {$row ni $ortho::sizer::rows_used} {
        error "the sizer does not predict row '$row' (it predicts [join $ortho::sizer::rows_used {, }])"
    }
    set bound [dict get $limits bounds $row]
    return [expr {[dict exists $bound min] ? "min" : "max"}]
}

# Limit b is looser than limit a: a lower floor or a higher ceiling
proc ::ortho::sweep::looser {sense a b} {
    return [expr {$sense eq "min" ? $b < $a : $b > $a}]
}

# RUN
# One point a limit: {limit met outcome figure}, the outcome being the sizing
# or the failure that attempt returns, and figure the row's predicted worst
proc ::ortho::sweep::run {spec limits row sense values parts} {
    set points {}
    foreach value $values {
        set held $limits
        dict set held bounds $row $sense $value
        set outcome [ortho::sizer::attempt $spec $held $parts]
        set met [expr {![dict exists $outcome binding]}]
        set figure ""
        if {$met} {
            set figure [figure_of [dict get $outcome rows] $row $sense]
        }
        lappend points [dict create limit $value met $met outcome $outcome figure $figure \
            area [expr {$met ? [dict get $outcome design block_area_um2] : ""}]]
    }

    # WINNERS AT LOOSER POINTS
    set index 0
    foreach point $points {
        set fits {}
        if {[dict get $point met]} {
            foreach other $points {
                set limit [dict get $other limit]
                if {![looser $sense [dict get $point limit] $limit]} continue
                set held $limits
                dict set held bounds $row $sense $limit
                set verdict [ortho::sizer::check [dict get $point outcome design] $spec $held $parts]
                if {[dict get $verdict pass]} {
                    lappend fits $limit
                }
            }
        }
        lset points $index [dict set point fits $fits]
        incr index
    }
    set missed [search_misses $points $sense]
    return [lmap point $points {
        dict set point miss [expr {[dict get $point limit] in $missed}]
    }]
}

# Worst predicted value of a row over its entries in the sizing's rows
proc ::ortho::sweep::figure_of {rows row sense} {
    set values {}
    foreach item $rows {
        if {[lindex $item 0] eq $row} {
            lappend values [lindex $item 1]
        }
    }
    if {[llength $values] == 0} {
        error "the sizing holds no predicted $row"
    }
    return [expr {$sense eq "min" ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
}

# Limits of the points whose answer is larger than a winner of a tighter point
# that passes there, an unmet point counting as larger than any.
# points: dicts of limit, area ("" when unmet) and fits, the looser limits at
# which the point's winner passes.
proc ::ortho::sweep::search_misses {points sense} {
    if {$sense ni {min max}} {
        error "sense '$sense' is not min or max"
    }
    set missed {}
    foreach point $points {
        foreach key {limit area fits} {
            if {![dict exists $point $key]} {
                error "sweep point without $key: $point"
            }
        }
        set area [dict get $point area]
        if {$area ne "" && ![string is double -strict $area]} {
            error "sweep point at [dict get $point limit]: area '$area' is not a number"
        }
        foreach winner $points {
            if {[dict get $point limit] ni [dict get $winner fits]} continue
            if {![looser $sense [dict get $winner limit] [dict get $point limit]]} continue
            if {$area eq "" || [dict get $winner area] < $area} {
                lappend missed [dict get $point limit]
                break
            }
        }
    }
    return $missed
}

# TABLE
# Printed lines, one a point
proc ::ortho::sweep::lines {points row sense} {
    variable units
    set unit [dict get $units $row]
    set lines [list [format "%-12s %-10s %-10s %-10s %-12s %s" "$row $sense" "block" "OTA" "supply" $row ""] \
        [format "%-12s %-10s %-10s %-10s %-12s %s" "($unit)" "(um2)" "(um2)" "(mA)" "($unit)" ""]]
    foreach point $points {
        set limit [format %.4g [dict get $point limit]]
        set note [expr {[dict get $point miss] ? "search miss" : ""}]
        if {[dict get $point met]} {
            set design [dict get $point outcome design]
            set supply [expr {[ortho::sizer::supply_current $design {}] * 1e3}]
            lappend lines [string trimright [format "%-12s %-10.0f %-10.0f %-10.3f %-12.4g %s" $limit \
                [dict get $design block_area_um2] [dict get $design area_um2] $supply [dict get $point figure] $note]]
        } else {
            set outcome [dict get $point outcome]
            set rows [lmap item [dict get $outcome binding] {
                lassign $item name value need
                expr {$value eq "" ? $name : "$name [format %.4g $value]/[format %.4g $need]"}
            }]
            set role [expr {[dict get $outcome role] eq "" ? "no single role" : "role [dict get $outcome role]"}]
            lappend lines [string trimright [format "%-12s no design: binds %s; %s, bound: %s%s" $limit \
                [expr {[llength $rows] ? [join $rows {, }] : "headroom"}] $role [dict get $outcome bound] \
                [expr {$note eq "" ? "" : " ($note)"}]]]
        }
    }
    return $lines
}

# The table as plain text for doc/plot_sweep.py: one point a line, "-" where unmet
proc ::ortho::sweep::table {points row sense} {
    variable units
    set lines [list "# ortho-sizer sweep integrator" "# row $row $sense [dict get $units $row]" \
        "# limit block_um2 ota_um2 supply_ma figure met miss"]
    foreach point $points {
        if {[dict get $point met]} {
            set design [dict get $point outcome design]
            lappend lines [format "%.6g %.1f %.1f %.4f %.6g 1 %d" [dict get $point limit] \
                [dict get $design block_area_um2] [dict get $design area_um2] \
                [expr {[ortho::sizer::supply_current $design {}] * 1e3}] [dict get $point figure] [dict get $point miss]]
        } else {
            lappend lines [format "%.6g - - - - 0 %d" [dict get $point limit] [dict get $point miss]]
        }
    }
    return [join $lines \n]\n
}
