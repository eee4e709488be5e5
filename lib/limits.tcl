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

# Parameters of a corner's inline table, {qfs = 7.75e-12, cload = 1e-12}, as a dict
proc ::ortho::limits::parameters {corner} {
    if {![dict exists $corner params]} {
        return [dict create]
    }
    set text [string trim [dict get $corner params]]
    if {![regexp {^\{(.*)\}$} $text -> body]} {
        error "corner [dict get $corner name]: params '$text' is not an inline table"
    }
    set result [dict create]
    foreach item [split $body ,] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $item -> key value] || ![string is double -strict $value]} {
            error "corner [dict get $corner name]: parameter '[string trim $item]' is not 'name = number'"
        }
        dict set result $key $value
    }
    return $result
}

# Rows of a limits file: name -> {figure F min M max M stretch 0|1}, bounds that are absent left out
proc ::ortho::limits::rows {path} {
    set text [ortho::params::read_text $path "limits file"]
    set result [dict create]
    set row {}
    set number 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$row ne ""} {
                dict set result [dict get $row name] [check_row $row $path]
            }
            set row [expr {$line eq {[[spec]]} ? [dict create line $number stretch 0] : ""}]
            continue
        }
        if {$row eq "" || $line eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path line $number: expected 'key = value' in a row, got '$line'"
        }
        switch -- $key {
            name - figure {
                if {![regexp {^"([^"]*)"$} $value -> value]} {
                    error "$path line $number: row $key $value is not a quoted string"
                }
                dict set row $key $value
            }
            min - max {
                if {![string is double -strict $value]} {
                    error "$path line $number: row $key '$value' is not a number"
                }
                dict set row $key $value
            }
            stretch {
                dict set row stretch [expr {$value eq "true"}]
            }
        }
    }
    if {[dict size $result] == 0} {
        error "$path holds no \[\[spec\]\]"
    }
    return $result
}

proc ::ortho::limits::check_row {row path} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "$path row at line [dict get $row line]: key '$key' is missing"
        }
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "$path row [dict get $row name]: neither min nor max is given"
    }
    return [dict remove $row line name]
}
