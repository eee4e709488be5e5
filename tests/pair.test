source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::pair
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

test cell-fingers {the cell holds every finger, dummies included, one instance each} -body {
    set params [ortho::params::read_input_pair [file join $cases input_pair.params]]
    set desc [ortho::pair::cell $params]
    set devices 0
    set dummies 0
    foreach instance [dict get $desc instances] {
        incr devices
        if {[string match XMD* [dict get $instance name]] && "[dict get $instance d][dict get $instance g][dict get $instance s]" eq "bbb"} {
            incr dummies
        }
    }
    list $devices $dummies [lmap port [dict get $desc ports] {lindex $port 0}]
} -result {20 4 {ga gb da db s b}}

test cell-sizes {drawn sizes reach the cell in um} -body {
    set params [ortho::params::read_input_pair [file join $cases input_pair_nmos.params]]
    set first [lindex [dict get [ortho::pair::cell $params] instances] 1]
    dict with first {list $name $d $g $s $b $model $w $l $ng}
} -result {XMA1 da ga s b sg13_hv_nmos 1.0 0.45 1}

cleanupTests
