source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::params

proc pair_text {args} {
    set values [dict merge {device sg13_hv_pmos w 2.0 l 1.0 fingers 8} $args]
    set text ""
    dict for {key value} $values {
        append text "$key $value\n"
    }
    return $text
}

proc parse_pair {args} {
    set values [ortho::params::parse [pair_text {*}$args] $ortho::params::input_pair]
    return [ortho::params::check_input_pair $values]
}

# FILES
test params-default {the committed default case reads} -body {
    dict get [ortho::params::read_input_pair [file join $cases input_pair.params]] fingers
} -result 8

test params-missing-file {a missing file is an error} -body {
    ortho::params::read_input_pair [file join $scratch no_such.params]
} -returnCodes error -match glob -result {*does not exist}

test params-garbled-line {a line that is not a key and a value is an error} -body {
    ortho::params::read_input_pair [write_case garbled.params "device sg13_hv_pmos extra\n"]
} -returnCodes error -match glob -result {*line 1: expected 'key value'*}

test params-unbalanced {an unbalanced brace is an error, not a crash} -body {
    parse_pair w "\{2"
} -returnCodes error -match glob -result {*expected 'key value'*}

test params-unknown-key {an unknown key is an error} -body {
    ortho::params::parse "colour red\n" $ortho::params::input_pair
} -returnCodes error -match glob -result {*unknown key 'colour'*}

test params-twice {a key given twice is an error} -body {
    ortho::params::parse "w 2\nw 3\n" $ortho::params::input_pair
} -returnCodes error -match glob -result {*'w' given twice}

test params-missing-key {a missing key is an error} -body {
    ortho::params::parse "device sg13_hv_pmos\nw 2\nl 1\n" $ortho::params::input_pair
} -returnCodes error -match glob -result {*'fingers' is missing}

test params-wrong-device {a device that is not in the kit is an error} -body {
    parse_pair device nokit
} -returnCodes error -match glob -result {*device 'nokit' is not one of*}

# LIMITS
test params-w-low-edge {w at its lower limit reads} -body {
    dict get [parse_pair w 0.5] w
} -result 0.5

test params-w-below {w just under its lower limit is an error} -body {
    parse_pair w 0.495
} -returnCodes error -match glob -result {*w 0.495 is outside 0.5 to 10.0}

test params-w-above {w just over its upper limit is an error} -body {
    parse_pair w 10.005
} -returnCodes error -match glob -result {*w 10.005 is outside*}

test params-w-not-number {a w that is not a number is an error} -body {
    parse_pair w 2um
} -returnCodes error -match glob -result {*w '2um' is not a number}

test params-w-off-grid {a w off the 5 nm grid is an error} -body {
    parse_pair w 2.003
} -returnCodes error -match glob -result {w 2.003 is not on the 5 nm grid}

test params-l-pmos-edge {the shortest PMOS gate reads} -body {
    dict get [parse_pair l 0.4] l
} -result 0.4

test params-l-pmos-below {a PMOS gate just under 0.4 um is an error} -body {
    parse_pair l 0.395
} -returnCodes error -match glob -result {*l 0.395 is outside*}

test params-l-nmos-edge {the shortest NMOS gate reads} -body {
    dict get [parse_pair device sg13_hv_nmos l 0.45] l
} -result 0.45

test params-l-nmos-below {an NMOS gate just under 0.45 um is an error} -body {
    parse_pair device sg13_hv_nmos l 0.445
} -returnCodes error -result {l 0.445 is shorter than the 0.45 um that sg13_hv_nmos allows}

test params-fingers-edges {4 and 64 fingers read} -body {
    list [dict get [parse_pair fingers 4] fingers] [dict get [parse_pair fingers 64] fingers]
} -result {4 64}

test params-fingers-above {68 fingers is over the limit} -body {
    parse_pair fingers 68
} -returnCodes error -match glob -result {*fingers 68 is outside 4 to 64}

test params-fingers-odd-group {6 fingers don't make two mirrored rows} -body {
    parse_pair fingers 6
} -returnCodes error -match glob -result {fingers 6 per side is not a multiple of 4*}

test params-fingers-fraction {a fraction of a finger is an error} -body {
    parse_pair fingers 8.5
} -returnCodes error -match glob -result {*not a whole number}

cleanupTests
