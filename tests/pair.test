source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::pair
package require ortho::emit
package require ortho::params

# Mean column of each side over all rows, dummies counted as columns
proc centroids {rows} {
    set sums [dict create A 0 B 0]
    set counts [dict create A 0 B 0]
    foreach row $rows {
        set column 0
        foreach role $row {
            if {$role ne "D"} {
                dict incr sums $role $column
                dict incr counts $role
            }
            incr column
        }
    }
    return [list [expr {double([dict get $sums A]) / [dict get $counts A]}] \
        [expr {double([dict get $sums B]) / [dict get $counts B]}] \
        [dict get $counts A] [dict get $counts B]]
}

test pair-rows-8 {eight fingers a side give ABBA and BAAB rows with end dummies} -body {
    ortho::pair::rows 8
} -result {{D A B B A A B B A D} {D B A A B B A A B D}}

test pair-rows-4 {the smallest pair} -body {
    ortho::pair::rows 4
} -result {{D A B B A D} {D B A A B D}}

test pair-centroid {both sides share one centroid and one count} -body {
    set result {}
    foreach fingers {4 8 12 16 64} {
        lappend result [centroids [ortho::pair::rows $fingers]]
    }
    set result
} -result {{2.5 2.5 4 4} {4.5 4.5 8 8} {6.5 6.5 12 12} {8.5 8.5 16 16} {32.5 32.5 64 64}}

test pair-rows-bad {fingers that don't split are an error} -body {
    ortho::pair::rows 6
} -returnCodes error -match glob -result {*don't split*}

test pair-names {names count each role across rows, as the schematic and layout both use them} -body {
    ortho::pair::names [ortho::pair::rows 4]
} -result {{XMD1 XMA1 XMB1 XMB2 XMA2 XMD2} {XMD3 XMB3 XMA3 XMA4 XMB4 XMD4}}

test pair-terminals {sides and dummies connect as drawn} -body {
    list [ortho::pair::terminals A] [ortho::pair::terminals B] [ortho::pair::terminals D]
} -result {{da ga s b} {db gb s b} {b b b b}}

test pair-terminals-bad {an unknown role is an error} -body {
    ortho::pair::terminals C
} -returnCodes error -result {unknown finger role 'C'}

test emit-spice {the schematic holds every finger, dummies included, one instance each} -body {
    set params [ortho::params::read_input_pair [file join $cases input_pair.params]]
    set text [ortho::emit::input_pair_spice $params input_pair.params]
    set devices [regexp -all -line {^XM[ABD]\d+ } $text]
    set dummies [regexp -all -line {^XMD\d+ b b b b sg13_hv_pmos } $text]
    set multiplied [regexp -all -line {m=(?!1$)} $text]
    list $devices $dummies $multiplied [regexp -line -inline {^\.subckt.*$} $text]
} -result {20 4 0 {{.subckt input_pair ga gb da db s b}}}

test emit-sizes {drawn sizes reach the schematic in um} -body {
    set params [ortho::params::read_input_pair [file join $cases input_pair_nmos.params]]
    set text [ortho::emit::input_pair_spice $params]
    regexp -line -inline {^XMA1 .*$} $text
} -result {{XMA1 da ga s b sg13_hv_nmos w=1u l=0.45u ng=1 m=1}}

cleanupTests
