package provide ortho::limits 1.0
package require ortho::params

namespace eval ::ortho::limits {
    namespace export corners
}

# Blocks of one kind ([[corner]] or [[spec]]) in a limits file, each a dict of
# its keys with quoted strings unquoted and the line it starts on. The flat TOML
# subset that the locked file uses is enough for them.
proc ::ortho::limits::blocks {path kind strings} {
    set text [ortho::params::read_text $path "limits file"]
    set result {}
    set block {}
    set number 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$block ne ""} {
                lappend result $block
            }
            set block [expr {$line eq "\[\[$kind\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$block eq "" || $line eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path line $number: expected 'key = value' in a $kind, got '$line'"
        }
        if {$key in $strings && ![regexp {^"([^"]*)"$} $value -> value]} {
            error "$path line $number: $kind $key $value is not a quoted string"
        }
        dict set block $key $value
    }
    if {[llength $result] == 0} {
        error "$path holds no \[\[$kind\]\]"
    }
    return $result
}

proc ::ortho::limits::corners {path} {
    return [lmap corner [blocks $path corner {name process cap}] {check_corner $corner $path}]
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
    set result [dict create]
    foreach row [blocks $path spec {name figure unit about statistic}] {
        foreach key {min max} {
            if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                error "$path row at line [dict get $row line]: $key '[dict get $row $key]' is not a number"
            }
        }
        dict set row stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        set row [check_row $row $path]
        dict set result [dict get $row name] [dict remove $row name]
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
    return [dict filter $row key name figure min max stretch]
}
