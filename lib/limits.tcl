package provide ortho::limits 1.0
package require ortho::params

namespace eval ::ortho::limits {
    namespace export corners
}

# Corner blocks of a limits file. Only the keys of a corner are read, and the
# flat TOML subset that the locked file uses is enough for them.
proc ::ortho::limits::corners {path} {
    set text [ortho::params::read_text $path "limits file"]

    set result {}
    set corner {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$corner ne ""} {
                lappend result [check_corner $corner $path]
            }
            set corner [expr {$line eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$corner eq "" || $line eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path line $number: expected 'key = value' in a corner, got '$line'"
        }
        if {$key in {name process cap}} {
            if {![regexp {^"([^"]*)"$} $value -> value]} {
                error "$path line $number: corner $key $value is not a quoted string"
            }
        }
        dict set corner $key $value
    }
    if {$corner ne ""} {
        lappend result [check_corner $corner $path]
    }
    if {[llength $result] == 0} {
        error "$path holds no \[\[corner\]\]"
    }
    return $result
}

proc ::ortho::limits::check_corner {corner path} {
    set where "$path corner at line [dict get $corner line]"
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$where: key '$key' is missing"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$where: $key '[dict get $corner $key]' is not a number"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$where: process '[dict get $corner process]' is not one of tt, ss, ff, sf, fs"
    }
    return [dict remove $corner line]
}
