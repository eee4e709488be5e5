package provide ortho::accuracy 1.0
package require ortho::tables
package require ortho::lookup
package require ortho::limits
package require ortho::runs
package require ortho::params

namespace eval ::ortho::accuracy {
    namespace export read_points deck compare

    # Largest error of a table figure against its own simulation, as a fraction
    variable limits {id 0.05 gm 0.05 gds 0.05 gmb 0.05 cgg 0.05 cgd 0.10 cdb 0.10 csb 0.10 ft 0.10 sid 0.10 sfl 0.10}

    variable point_keys {name device corner l fingers vgs vds vsb}
    variable analysis_frequency 1e3
    variable highest_frequency 1e10
}

# POINTS
# One point a line: name device corner l(um) fingers vgs vds vsb (V, magnitudes)
proc ::ortho::accuracy::read_points {path} {
    variable point_keys
    set text [ortho::params::read_text $path "point file"]
    set points {}
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $point_keys]} {
            error "$path line $number: expected [join $point_keys {, }], got '$line'"
        }
        set point [dict create]
        foreach key $point_keys value $values {
            dict set point $key $value
        }
        # the name is also the run folder
        set name [dict get $point name]
        if {![regexp {^\w+$} $name]} {
            error "$path line $number: point name '$name' is not letters, digits and underscores"
        }
        if {$name in $names} {
            error "$path line $number: point name '$name' is given twice"
        }
        lappend names $name
        ortho::tables::polarity [dict get $point device]
        foreach key {l vgs vds vsb} {
            if {![string is double -strict [dict get $point $key]] || [dict get $point $key] < 0} {
                error "$path line $number: $key '[dict get $point $key]' is not a number of at least 0"
            }
        }
        if {![string is entier -strict [dict get $point fingers]] || [dict get $point fingers] < 1} {
            error "$path line $number: fingers '[dict get $point fingers]' is not a whole number of at least 1"
        }
        lappend points $point
    }
    if {[llength $points] == 0} {
        error "$path holds no point"
    }
    return $points
}

# DECK
# The point's fingers biased by ideal sources, measured by .op, AC and .noise.
# A copy with its gate at the source gives the junctions, because with no channel
# the bulk current under a drain or source drive flows through the junction alone.
proc ::ortho::accuracy::deck {point corner} {
    variable analysis_frequency
    variable highest_frequency
    set device [dict get $point device]
    set sign [ortho::tables::polarity $device]
    set l [dict get $point l]
    set lines {}
    lappend lines "* table accuracy point [dict get $point name]: $device at [dict get $corner name]"
    lappend lines [ortho::tables::model_line [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]"
    foreach suffix {"" j} gate [list [dict get $point vgs] 0] {
        lappend lines "vg$suffix g$suffix 0 dc [expr {$sign * $gate}] ac 0"
        lappend lines "vd$suffix d$suffix 0 dc [expr {$sign * [dict get $point vds]}] ac 0"
        lappend lines "vs$suffix s$suffix 0 dc 0 ac 0"
        lappend lines "vb$suffix b$suffix 0 dc [expr {-$sign * [dict get $point vsb]}] ac 0"
    }
    for {set finger 1} {$finger <= [dict get $point fingers]} {incr finger} {
        lappend lines [ortho::tables::finger x$finger $device $l {d g s b}]
        lappend lines [ortho::tables::finger xj$finger $device $l {dj gj sj bj}]
    }
    lappend lines "hsense sense 0 vd 1"
    set omega "(2*pi*$analysis_frequency)"
    set ac "ac lin 1 $analysis_frequency $analysis_frequency"
    lappend lines ".control"
    lappend lines "op"
    lappend lines [echo id "abs(i(vd))"]
    lappend lines "alter vg ac = 1"
    lappend lines $ac
    lappend lines [echo gm "abs(real(i(vd)))"]
    lappend lines [echo cgg "abs(imag(i(vg))) / $omega"]
    lappend lines "alter vg ac = 0"
    lappend lines "alter vb ac = 1"
    lappend lines $ac
    lappend lines [echo gmb "abs(real(i(vd)))"]
    lappend lines "alter vb ac = 0"
    lappend lines "alter vd ac = 1"
    lappend lines "alter vdj ac = 1"
    lappend lines $ac
    lappend lines [echo gds "abs(real(i(vd)))"]
    lappend lines [echo cgd "abs(imag(i(vg))) / $omega"]
    lappend lines [echo cdb "abs(imag(i(vbj))) / $omega"]
    lappend lines "alter vd ac = 0"
    lappend lines "alter vdj ac = 0"
    lappend lines "alter vsj ac = 1"
    lappend lines $ac
    lappend lines [echo csb "abs(imag(i(vbj))) / $omega"]
    # The thermal floor is the least density between the flicker corner and the
    # rise that gate resistance gives above fT.
    lappend lines "noise v(sense) vg dec 10 1 $highest_frequency"
    lappend lines "setplot previous"
    lappend lines [echo low "onoise_spectrum\[0\]^2"]
    lappend lines [echo sid "vecmin(onoise_spectrum)^2"]
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Control lines that print one simulated figure
proc ::ortho::accuracy::echo {name expression} {
    return "let sim_$name = $expression\necho \"sim_$name = \$&sim_$name\""
}

# COMPARISON
# Rows {figure simulated table error limit}, error as (table - simulated) / simulated
proc ::ortho::accuracy::compare {simulated table} {
    variable limits
    set rows {}
    dict for {figure limit} $limits {
        foreach source {simulated table} {
            if {![dict exists [set $source] $figure]} {
                error "the $source figures lack $figure"
            }
            set value [dict get [set $source] $figure]
            if {![ortho::runs::finite $value]} {
                error "the $source $figure '$value' is not a number"
            }
        }
        set sim [dict get $simulated $figure]
        if {$sim <= 0} {
            error "the simulated $figure $sim is not positive"
        }
        set error [expr {([dict get $table $figure] - $sim) / double($sim)}]
        lappend rows [list $figure $sim [dict get $table $figure] $error $limit]
    }
    return $rows
}

# Rows over their limit
proc ::ortho::accuracy::misses {rows} {
    set result {}
    foreach row $rows {
        lassign $row figure sim table error limit
        if {abs($error) > $limit} {
            lappend result $row
        }
    }
    return $result
}

# Row with the largest error against its limit
proc ::ortho::accuracy::worst {rows} {
    set worst ""
    foreach row $rows {
        set share [expr {abs([lindex $row 3]) / [lindex $row 4]}]
        if {$worst eq "" || $share > $worst_share} {
            set worst $row
            set worst_share $share
        }
    }
    return $worst
}

# RUN
# Simulates each point and compares it with the tables. Returns a dict of point
# name to comparison rows.
proc ::ortho::accuracy::run {points limits_file tables runs jobs} {
    set corners [dict create]
    foreach corner [ortho::crossings::table_sets $limits_file] {
        dict set corners [dict get $corner name] $corner
    }
    # Tables first, so that a missing or garbled one stops the run before any simulation
    set looked_up [dict create]
    foreach point $points {
        set name [dict get $point name]
        if {![dict exists $corners [dict get $point corner]]} {
            error "point $name: no device table '[dict get $point corner]' for $limits_file"
        }
        set path [ortho::lookup::table_path $tables [dict get $point device] [dict get $point corner]]
        set width [expr {$ortho::tables::finger_w * [dict get $point fingers]}]
        if {[catch {
            ortho::lookup::at $path [dict get $point l] [dict get $point vds] [dict get $point vsb] \
                $width vgs [dict get $point vgs]
        } table]} {
            error "point $name: $table"
        }
        dict set looked_up $name $table
    }

    set folders {}
    foreach point $points {
        set folder [file join $runs [dict get $point name]]
        ortho::runs::prepare $folder [deck $point [dict get $corners [dict get $point corner]]]
        lappend folders $folder
    }
    ortho::runs::run_or_fail $folders $jobs "accuracy runs"

    set result [dict create]
    foreach point $points folder $folders {
        set simulated [dict create]
        dict for {name value} [ortho::runs::figures $folder] {
            if {[regexp {^sim_(\w+)$} $name -> figure]} {
                dict set simulated $figure $value
            }
        }
        # flicker density at 1 Hz with the thermal floor taken out
        if {[dict exists $simulated low] && [dict exists $simulated sid]} {
            dict set simulated sfl [expr {[dict get $simulated low] - [dict get $simulated sid]}]
        }
        if {[dict exists $simulated gm] && [dict exists $simulated cgg]} {
            dict set simulated ft [expr {[dict get $simulated gm] / (2.0 * acos(-1.0) * [dict get $simulated cgg])}]
        }
        dict set result [dict get $point name] [compare $simulated [dict get $looked_up [dict get $point name]]]
    }
    return $result
}

# REPORT
proc ::ortho::accuracy::report {results} {
    set lines {}
    lappend lines [format "%-8s  %-6s  %-11s  %-11s  %8s  %5s" point figure simulated table error limit]
    set count 0
    set failing {}
    dict for {name rows} $results {
        foreach row $rows {
            lassign $row figure sim table error limit
            lappend lines [format "%-8s  %-6s  %-11.4e  %-11.4e  %+7.2f%%  %4.0f%%" \
                $name $figure $sim $table [expr {100 * $error}] [expr {100 * $limit}]]
            incr count
        }
        lassign [worst $rows] figure sim table error limit
        lappend lines [format "%s: worst %s %+.2f %% against %.0f %%" $name $figure [expr {100 * $error}] [expr {100 * $limit}]]
        foreach row [misses $rows] {
            lassign $row figure sim table error limit
            lappend failing [format "%s: %s %+.2f %% off the table is over the %.0f %% limit" \
                $name $figure [expr {100 * $error}] [expr {100 * $limit}]]
        }
    }
    if {[llength $failing] > 0} {
        lappend lines {*}$failing
        lappend lines "accuracy: [llength $failing] of $count figures over their limits"
    } else {
        lappend lines "accuracy: [dict size $results] points, $count figures, every one within its limit"
    }
    return [join $lines \n]
}
