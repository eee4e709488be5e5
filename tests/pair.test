source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::pair
package require ortho::params
package require ortho::rows

# Members of each row's fingers
proc layout {rows} {
    lmap row $rows {lmap finger [concat {*}$row] {lindex $finger 0}}
}

# ROWS
test pair-rows-8 {eight fingers a side in two rows, each the other's mirror image} -body {
    layout [ortho::pair::rows 8]
} -result {{dummy A A B B A A B B dummy} {dummy B B A A B B A A dummy}}

test pair-rows-4 {the smallest pair} -body {
    layout [ortho::pair::rows 4]
} -result {{dummy A A B B dummy} {dummy B B A A dummy}}

test pair-rows-segments {each row is one segment of shared diffusion} -body {
    lmap row [ortho::pair::rows 8] {llength $row}
} -result {1 1}

test pair-rows-strips {neighbouring fingers meet on one strip, the sides' sources on s} -body {
    set faults {}
    foreach fingers {4 8 52 64} {
        foreach row [ortho::pair::rows $fingers] {
            set segment [lindex $row 0]
            for {set index 1} {$index < [llength $segment]} {incr index} {
                if {[lindex $segment [expr {$index - 1}] 3] ne [lindex $segment $index 2]} {
                    lappend faults "$fingers fingers, finger $index"
                }
            }
            foreach finger $segment {
                lassign $finger member gate left right
                if {$member ne "dummy" && "s" ni [list $left $right]} {
                    lappend faults "$fingers fingers: $finger"
                }
            }
        }
    }
    set faults
} -result {}

test pair-every-finger {every finger of both sides is drawn once, for every allowed count} -body {
    set faults {}
    for {set fingers 4} {$fingers <= 64} {incr fingers 4} {
        set rows [ortho::pair::rows $fingers]
        set counts [ortho::rows::counts $rows]
        set names [concat {*}[ortho::pair::names $rows]]
        if {[dict get $counts A] != $fingers || [dict get $counts B] != $fingers
                || [llength [lsort -unique $names]] != [llength $names]} {
            lappend faults "$fingers: $counts"
        }
    }
    set faults
} -result {}

test pair-centroids {both sides share one centroid, for every allowed count} -body {
    set faults {}
    for {set fingers 4} {$fingers <= 64} {incr fingers 4} {
        set centroids [ortho::rows::centroids [ortho::pair::rows $fingers]]
        lassign [dict get $centroids A] ax ay
        lassign [dict get $centroids B] bx by
        if {abs($ax - $bx) > 1e-9 || abs($ay - $by) > 1e-9} {
            lappend faults "$fingers: $centroids"
        }
    }
    set faults
} -result {}

test pair-rows-mirror {the second row is the first reversed, for every allowed count} -body {
    set faults {}
    for {set fingers 4} {$fingers <= 64} {incr fingers 4} {
        lassign [layout [ortho::pair::rows $fingers]] first second
        if {$second ne [lreverse $first]} {
            lappend faults $fingers
        }
    }
    set faults
} -result {}

test pair-rows-zero {no fingers is an error} -body {
    ortho::pair::rows 0
} -returnCodes error -result {a side of the pair needs a positive whole number of fingers, not '0'}

test pair-rows-fraction {a fraction of a finger is an error} -body {
    ortho::pair::rows 8.5
} -returnCodes error -result {a side of the pair needs a positive whole number of fingers, not '8.5'}

# NAMES AND TERMINALS
test pair-names {names count each role across rows, as the schematic and layout both use them} -body {
    ortho::pair::names [ortho::pair::rows 4]
} -result {{XMD1 XMA1 XMA2 XMB1 XMB2 XMD2} {XMD3 XMB3 XMB4 XMA3 XMA4 XMD4}}

test pair-terminals {a side's drain is the strip that is not s, whichever side it is on} -body {
    lmap finger {{A ga s da} {A ga da s} {B gb s db} {B gb db s}} {
        ortho::pair::terminals $finger
    }
} -result {{da ga s b} {da ga s b} {db gb s b} {db gb s b}}

test pair-terminals-dummy {a dummy connects its two strips, its gate and the bulk} -body {
    ortho::pair::terminals {dummy b s s}
} -result {s b s b}

test pair-terminals-bad {an unknown member is an error} -body {
    ortho::pair::terminals {C gc s dc}
} -returnCodes error -result {unknown finger member 'C'}

test pair-ports {the cell's ports} -body {
    ortho::pair::ports
} -result {ga gb da db s b}

# CELL
proc tally {params} {
    set desc [ortho::pair::cell $params]
    set devices 0
    set dummies 0
    set shorted 0
    foreach instance [dict get $desc instances] {
        incr devices
        if {[string match XMD* [dict get $instance name]]} {
            incr dummies
            dict with instance {
                if {"$d $g $s $b" eq "s b s b"} {
                    incr shorted
                }
            }
        }
    }
    return [list $devices $dummies $shorted]
}

test cell-fingers {the cell holds every finger, dummies included, one instance each} -body {
    set params [ortho::params::read_input_pair [file join $cases input_pair.params]]
    set desc [ortho::pair::cell $params]
    list {*}[tally $params] [lmap port [dict get $desc ports] {lindex $port 0}]
} -result {20 4 4 {ga gb da db s b}}

test cell-plan-count {the cell holds as many devices as the plan has fingers, for every allowed count} -body {
    set faults {}
    for {set fingers 4} {$fingers <= 64} {incr fingers 4} {
        set params [dict create device sg13_hv_pmos w 2.0 l 0.5 fingers $fingers]
        set planned 0
        dict for {member count} [ortho::rows::counts [ortho::pair::rows $fingers]] {
            incr planned $count
        }
        lassign [tally $params] devices dummies shorted
        if {$devices != $planned || $shorted != $dummies} {
            lappend faults "$fingers: $planned planned, $devices devices, $shorted of $dummies dummies shorted"
        }
    }
    set faults
} -result {}

test cell-sizes {drawn sizes reach the cell in um} -body {
    set params [ortho::params::read_input_pair [file join $cases input_pair_nmos.params]]
    set first [lindex [dict get [ortho::pair::cell $params] instances] 1]
    dict with first {list $name $d $g $s $b $model $w $l $ng}
} -result {XMA1 da ga s b sg13_hv_nmos 4.0 0.45 1}

test cell-dummy-first {a row starts with a dummy on s, its gate on b} -body {
    set params [ortho::params::read_input_pair [file join $cases input_pair.params]]
    set first [lindex [dict get [ortho::pair::cell $params] instances] 0]
    dict with first {list $name $d $g $s $b}
} -result {XMD1 s b s b}

cleanupTests
