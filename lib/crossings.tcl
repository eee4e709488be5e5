package provide ortho::crossings 1.0
package require ortho::limits
package require ortho::runs

namespace eval ::ortho::crossings {
    namespace export cases table_sets table_for worst

    # RANGES
    # Crossings of the specification's supply, temperature and capacitor ranges
    # with the slow and fast process
    variable processes {ss ff}
    variable temps {-40 85}
    variable supplies {3.0 3.6}
    variable caps {bcs wcs}
}

proc ::ortho::crossings::temp_label {temp} {
    variable temps
    set index [lsearch -real $temps $temp]
    if {$index < 0} {
        error "temperature $temp C is not an end of the range [join $temps { to }] C"
    }
    return [lindex {cold hot} $index]
}

proc ::ortho::crossings::name {process temp vdd cap} {
    return "${process}_[temp_label $temp]_[string map {. v} [format %.1f $vdd]]_$cap"
}

# DEVICE TABLES
# One table set for each process and temperature: the corners of the limits,
# then each process and end of the range that no corner covers, named
# PROCESS_cold or PROCESS_hot. Returns {{name N process P temp T} ...}.
proc ::ortho::crossings::table_sets {limits} {
    variable processes
    variable temps
    set sets {}
    foreach corner [ortho::limits::corners $limits] {
        lappend sets [dict create name [dict get $corner name] process [dict get $corner process] \
            temp [dict get $corner temp]]
    }
    foreach process $processes {
        foreach temp $temps {
            if {[covering $sets $process $temp] ne ""} continue
            set name ${process}_[temp_label $temp]
            if {[lsearch -exact [lmap set $sets {dict get $set name}] $name] >= 0} {
                error "$limits: corner $name is not $process at $temp C, so the crossings' table can't take its name"
            }
            lappend sets [dict create name $name process $process temp $temp]
        }
    }
    return $sets
}

proc ::ortho::crossings::covering {sets process temp} {
    foreach set $sets {
        if {[dict get $set process] eq $process && [dict get $set temp] == $temp} {
            return [dict get $set name]
        }
    }
    return ""
}

# Name of the table set of a process at a temperature, or an error naming those built
proc ::ortho::crossings::table_for {sets process temp} {
    set name [covering $sets $process $temp]
    if {$name eq ""} {
        set built [lmap set $sets {format "%s at %s C" [dict get $set process] [dict get $set temp]}]
        error "no device table of $process at $temp C; the tables are built for [join $built {, }]"
    }
    return $name
}

# CASES
# The sixteen crossings, each a corner of the limits' form with the tt corner's
# parameters and the name of its table set
proc ::ortho::crossings::cases {limits} {
    variable processes
    variable temps
    variable supplies
    variable caps
    set corners [ortho::limits::corners $limits]
    set tt [lsearch -inline -index 1 [lmap corner $corners {list $corner [dict get $corner name]}] tt]
    if {$tt eq ""} {
        error "$limits holds no tt corner to take the crossings' parameters from"
    }
    set params [expr {[dict exists [lindex $tt 0] params] ? [dict get [lindex $tt 0] params] : ""}]
    set sets [table_sets $limits]
    set result {}
    foreach process $processes {
        foreach temp $temps {
            set table [table_for $sets $process $temp]
            foreach vdd $supplies {
                foreach cap $caps {
                    set crossing [dict create name [name $process $temp $vdd $cap] process $process \
                        vdd $vdd temp $temp cap $cap table $table]
                    if {$params ne ""} {
                        dict set crossing params $params
                    }
                    lappend result $crossing
                }
            }
        }
    }
    return $result
}

# WORST CROSSING
# The crossing of the least (sense min) or greatest (sense max) value of one
# figure: {name value}. Every crossing must have a finite value.
proc ::ortho::crossings::worst {names values sense} {
    if {$sense ni {min max}} {
        error "sense '$sense' is not min or max"
    }
    if {[llength $names] == 0} {
        error "no crossing to pick the worst of"
    }
    set worst ""
    foreach name $names {
        if {![dict exists $values $name]} {
            error "crossing $name has no value"
        }
        set value [dict get $values $name]
        if {![ortho::runs::finite $value]} {
            error "crossing $name: '$value' is not a number"
        }
        if {$worst eq "" || ($sense eq "min" ? $value < [lindex $worst 1] : $value > [lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    return $worst
}

