package provide ortho::params 1.0

namespace eval ::ortho::params {
    namespace export read_file read_text parse decimal

    # KEY TYPES
    # Each key maps to {type args}: enum takes the allowed words, real and int take a range.
    variable input_pair {
        device  {enum sg13_hv_nmos sg13_hv_pmos}
        w       {real 0.5 10.0}
        l       {real 0.4 10.0}
        fingers {int 4 64}
    }

    # Shortest drawn gate of each device, from the kit's device generators
    variable lmin {sg13_hv_nmos 0.45 sg13_hv_pmos 0.40}
}

# A plain decimal: Tcl would also take nan, inf, hex and 1_000 as doubles.
proc ::ortho::params::decimal {value} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
}

# Text of a file, or an error that names what it was meant to be
proc ::ortho::params::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "$what $path can't be read: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::ortho::params::read_file {path schema} {
    return [parse [read_text $path "parameter file"] $schema $path]
}

proc ::ortho::params::parse {text schema {source "parameters"}} {
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[catch {llength $line} count] || $count != 2} {
            error "$source line $number: expected 'key value', got '$line'"
        }
        lassign $line key value
        if {![dict exists $schema $key]} {
            error "$source line $number: unknown key '$key' (known: [join [dict keys $schema] {, }])"
        }
        if {[dict exists $values $key]} {
            error "$source line $number: key '$key' given twice"
        }
        dict set values $key [check_value $key $value [dict get $schema $key] "$source line $number"]
    }
    foreach key [dict keys $schema] {
        if {![dict exists $values $key]} {
            error "$source: key '$key' is missing"
        }
    }
    return $values
}

proc ::ortho::params::check_value {key value rule where} {
    set rest [lassign $rule type]
    switch -- $type {
        enum {
            if {$value ni $rest} {
                error "$where: $key '$value' is not one of [join $rest {, }]"
            }
            return $value
        }
        real {
            if {![string is double -strict $value]} {
                error "$where: $key '$value' is not a number"
            }
        }
        int {
            if {![string is entier -strict $value]} {
                error "$where: $key '$value' is not a whole number"
            }
        }
        default {
            error "$where: no rule for type '$type'"
        }
    }
    lassign $rest low high
    if {$value < $low || $value > $high} {
        error "$where: $key $value is outside $low to $high"
    }
    return $value
}

# Checks that need more than one key
proc ::ortho::params::check_input_pair {values} {
    variable lmin
    set device [dict get $values device]
    set l [dict get $values l]
    set shortest [dict get $lmin $device]
    if {$l < $shortest} {
        error "l $l is shorter than the $shortest um that $device allows"
    }
    set fingers [dict get $values fingers]
    if {$fingers % 4 != 0} {
        error "fingers $fingers per side is not a multiple of 4, which two rows need, each the mirror image of the other in units of two fingers"
    }
    foreach key {w l} {
        set scaled [expr {[dict get $values $key] * 200.0}]
        if {abs($scaled - round($scaled)) > 1e-6} {
            error "$key [dict get $values $key] is not on the 5 nm grid"
        }
    }
    return $values
}

proc ::ortho::params::read_input_pair {path} {
    variable input_pair
    return [check_input_pair [read_file $path $input_pair]]
}
