source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::rows

# Members of a segment's fingers, dummies included
proc sequence {segment} {
    lmap finger $segment {lindex $finger 0}
}

# Places in a plan where two neighbouring fingers don't meet on one strip net
proc broken_strips {rows} {
    set faults {}
    foreach row $rows {
        foreach segment $row {
            for {set index 1} {$index < [llength $segment]} {incr index} {
                set right [lindex $segment [expr {$index - 1}] 3]
                set left [lindex $segment $index 2]
                if {$right ne $left} {
                    lappend faults "[sequence $segment] at $index: $right | $left"
                }
            }
        }
    }
    return $faults
}

# Largest finger count of a segment or a row, dummies left out
proc largest {rows what} {
    set most 0
    foreach row $rows {
        set row_total 0
        foreach segment $row {
            set count [llength [lsearch -all -not -exact [sequence $segment] dummy]]
            incr row_total $count
            if {$what eq "segment"} {
                set most [expr {max($most, $count)}]
            }
        }
        if {$what eq "row"} {
            set most [expr {max($most, $row_total)}]
        }
    }
    return $most
}

proc two_sides {a b} {
    ortho::rows::plan [list [list A $a da ga s] [list B $b db gb s]] off
}

# WIDTHS
test rows-widths {the generator draws 2 and 4 um fingers} -body {
    ortho::rows::widths
} -result {2.0 4.0}

test rows-width-drawn {a drawn width reads back as the listed value} -body {
    list [ortho::rows::check_width 2] [ortho::rows::check_width 4.0]
} -result {2.0 4.0}

test rows-width-undrawn {a width between the drawn ones names the drawn widths} -body {
    ortho::rows::check_width 3.0
} -returnCodes error -result {finger width 3.0 um is not one the generator draws (2.0, 4.0 um)}

test rows-width-off-step {a width one 5 nm step past a drawn width is an error} -body {
    ortho::rows::check_width 2.005
} -returnCodes error -match glob -result {*2.005 um is not one the generator draws (2.0, 4.0 um)}

test rows-width-garbled {a width that is not a number is an error} -body {
    ortho::rows::check_width 2um
} -returnCodes error -result {finger width '2um' is not a number (drawn: 2.0, 4.0 um)}

# INTERLEAVING
test rows-interleave-even {even unit counts give a mirror sequence with every unit kept} -body {
    set order [ortho::rows::interleave {A 6 B 2}]
    list $order [expr {$order eq [lreverse $order]}]
} -result {{A A B A A B A A} 1}

test rows-interleave-odd-one {one odd count takes the middle} -body {
    ortho::rows::interleave {A 4 B 1}
} -result {A A B A A}

test rows-interleave-bad {a unit count that is not a whole number is an error} -body {
    ortho::rows::interleave {A 2.5 B 2}
} -returnCodes error -result {member A: unit count '2.5' is not a whole number}

test rows-unequal-counts {10 and 6 fingers, in both orders, keep their counts} -body {
    lmap pair {{10 6} {6 10}} {
        set counts [ortho::rows::counts [two_sides {*}$pair]]
        list [dict get $counts A] [dict get $counts B] [dict get $counts dummy]
    }
} -result {{10 6 2} {6 10 2}}

test rows-unequal-strips {10 and 6 fingers, in both orders, share each strip on one net} -body {
    concat [broken_strips [two_sides 10 6]] [broken_strips [two_sides 6 10]]
} -result {}

# A mirror order of 10 and 6 fingers exists: a single A finger at each end of
# the row, and B's fingers about a drain strip at its middle.
test rows-mirror-exists {a mirror order of 10 and 6 fingers that shares every strip} -body {
    set order {
        {A ga da s} {A ga s da} {A ga da s} {A ga s da} {A ga da s} {B gb s db} {B gb db s} {B gb s db}
        {B gb db s} {B gb s db} {B gb db s} {A ga s da} {A ga da s} {A ga s da} {A ga da s} {A ga s da}
    }
    set rows [list [list [ortho::rows::segment $order off]]]
    set names [sequence [lindex $rows 0 0]]
    list [expr {$names eq [lreverse $names]}] [ortho::rows::counts $rows] [ortho::rows::centroids $rows]
} -result {1 {dummy 2 A 10 B 6} {A {0.0 0.0} B {0.0 0.0}}}

test rows-unequal-mirror {10 and 6 fingers, in both orders, make a row that is its own mirror image} -body {
    lmap pair {{10 6} {6 10}} {
        set rows [two_sides {*}$pair]
        set order [sequence [concat {*}[lindex $rows 0]]]
        list [llength $rows] [expr {$order eq [lreverse $order]}]
    }
} -result {{1 1} {1 1}}

test rows-unequal-centroids {10 and 6 fingers, in both orders, put both sides' centroids on the row's middle} -body {
    lmap pair {{10 6} {6 10}} {
        set centroids [ortho::rows::centroids [two_sides {*}$pair]]
        format {%.3f %.3f} [lindex [dict get $centroids A] 0] [lindex [dict get $centroids B] 0]
    }
} -result {{0.000 0.000} {0.000 0.000}}

test rows-unequal-mirror-4-12 {12 and 4 fingers, in both orders, mirror about one centroid} -body {
    lmap pair {{12 4} {4 12}} {
        set rows [two_sides {*}$pair]
        set order [sequence [concat {*}[lindex $rows 0]]]
        set centroids [ortho::rows::centroids $rows]
        list [expr {$order eq [lreverse $order]}] [dict get $centroids A] [dict get $centroids B]
    }
} -result {{1 {0.0 0.0} {0.0 0.0}} {1 {0.0 0.0} {0.0 0.0}}}

# ONE CLASS
test rows-class-odd {odd counts put one finger at each end of the run} -body {
    lassign [ortho::rows::class_plan {{A 3 da ga s} {B 3 db gb s}}] fingers extra
    list [sequence $fingers] [lindex $fingers 0 2] [lindex $fingers end 3] $extra
} -result {{B A A B B A} db da {}}

test rows-class-third-single {a third odd count finds no end and takes a run of its own} -body {
    lindex [ortho::rows::class_plan {{A 1 da ga s} {B 1 db gb s} {C 1 dc gc s}}] 1
} -result {{{C gc s dc}}}

test rows-class-sources {two members of one class on different sources is an error} -body {
    ortho::rows::class_plan {{A 2 da ga s} {B 2 db gb t}}
} -returnCodes error -result {member B: source t in the class of source s}

# SEGMENTS
test rows-segment-dummies {a segment has a shorted dummy on the off net at both ends} -body {
    ortho::rows::segment {{A ga s da} {A ga da s}} off
} -result {{dummy off s s} {A ga s da} {A ga da s} {dummy off s s}}

test rows-segment-clash {neighbours on two strip nets are an error} -body {
    ortho::rows::segment {{A ga s da} {B gb s db}} off
} -returnCodes error -result {fingers 1 and 2 would share a strip of nets da and s}

test rows-single-finger {a member of one finger makes a segment with a dummy at both ends} -body {
    ortho::rows::plan {{A 1 da ga s}} off
} -result {{{{dummy off s s} {A ga s da} {dummy off da da}}}}

test rows-dummies {every segment starts and ends with a dummy off and shorted} -body {
    set faults {}
    foreach rows [list [two_sides 10 6] [two_sides 3 5] \
            [ortho::rows::plan {{A 16 da ga s} {B 16 db gb s}} off 8] \
            [ortho::rows::plan {{A 10 da ga s1} {B 7 db gb s2}} off 8] \
            [ortho::rows::plan {{A 1 da ga s} {B 1 db gb s} {C 1 dc gc s}} off]] {
        foreach row $rows {
            foreach segment $row {
                foreach end [list [lindex $segment 0] [lindex $segment end]] {
                    lassign $end member gate left right
                    if {$member ne "dummy" || $gate ne "off" || $left ne $right} {
                        lappend faults $end
                    }
                }
                if {"dummy" in [sequence [lrange $segment 1 end-1]]} {
                    lappend faults [sequence $segment]
                }
            }
        }
    }
    set faults
} -result {}

# LIMIT OF A SEGMENT
test rows-most-split {32 fingers of one class at 8 a segment take four rows} -body {
    set rows [ortho::rows::plan {{A 16 da ga s} {B 16 db gb s}} off 8]
    list [llength $rows] [largest $rows segment] [broken_strips $rows] [ortho::rows::counts $rows]
} -result {4 8 {} {dummy 8 A 16 B 16}}

test rows-most-exact {a run of exactly the most fingers stays in one row} -body {
    set rows [ortho::rows::plan {{A 4 da ga s} {B 4 db gb s}} off 8]
    list [llength $rows] [largest $rows segment]
} -result {1 8}

test rows-most-past {one unit past the most takes a second row} -body {
    set rows [ortho::rows::plan {{A 6 da ga s} {B 4 db gb s}} off 8]
    list [llength $rows] [largest $rows segment]
} -result {2 6}

test rows-most-never-over {no segment or row takes more than the most fingers} -body {
    set faults {}
    foreach most {2 3 4 5 8 13} {
        foreach members {
            {{A 10 da ga s} {B 6 db gb s}}
            {{A 17 da ga s1} {B 17 db gb s2}}
            {{A 24 da ga s1} {B 3 db gb s2}}
            {{A 1 da ga s} {B 2 db gb s} {C 5 dc gc s}}
        } {
            set classes [llength [lsort -unique [lmap member $members {lindex $member 4}]]]
            if {$most < 2 * $classes} {
                if {![catch {ortho::rows::plan $members off $most}]} {
                    lappend faults "no error for $classes classes in $most: $members"
                }
                continue
            }
            set rows [ortho::rows::plan $members off $most]
            if {[largest $rows segment] > $most} {
                lappend faults "segment over $most: $members"
            }
            if {[largest $rows row] > $most} {
                lappend faults "row over $most: $members"
            }
        }
    }
    set faults
} -result {}

# Unequal classes in both orders: the larger sets the count of rows
test rows-two-classes {two classes take a number of rows they divide and swap sides row by row} -body {
    lmap members {
        {{A 20 da ga s1} {B 4 db gb s2}}
        {{B 4 db gb s2} {A 20 da ga s1}}
    } {
        set rows [ortho::rows::plan $members off 8]
        set sides {}
        foreach row $rows {
            lappend sides [lindex [sequence [lindex $row 0]] 1]
        }
        list [llength $rows] [expr {[llength $rows] % 2}] [largest $rows row] [lrange $sides 0 1] \
            [ortho::rows::counts $rows]
    }
} -result {{6 0 6 {A B} {dummy 18 A 20 B 4}} {6 0 6 {B A} {dummy 18 B 4 A 20}}}

test rows-two-classes-balance {two classes of equal counts sit on the left equally often} -body {
    set rows [ortho::rows::plan {{A 10 da ga s1} {B 10 db gb s2}} off 8]
    set left [dict create A 0 B 0]
    foreach row $rows {
        dict incr left [lindex [sequence [lindex $row 0]] 1]
    }
    list [llength $rows] $left
} -result {4 {A 2 B 2}}

# BAD FAMILIES
test rows-count-zero {a finger count of zero is an error} -body {
    ortho::rows::plan {{A 0 da ga s}} off
} -returnCodes error -result {member A: finger count '0' is not a positive whole number}

test rows-count-fraction {a fraction of a finger is an error} -body {
    ortho::rows::plan {{A 4 da ga s} {B 2.5 db gb s}} off
} -returnCodes error -result {member B: finger count '2.5' is not a positive whole number}

test rows-member-short {a member of four items is an error} -body {
    ortho::rows::plan {{A 4 da ga}} off
} -returnCodes error -result {member 'A 4 da ga' is not {name count drain gate source}}

test rows-member-long {a member of six items is an error} -body {
    ortho::rows::plan {{A 4 da ga s b}} off
} -returnCodes error -match glob -result {*is not {name count drain gate source}}

test rows-most-edge {2 fingers a segment is the least plan} -body {
    set rows [ortho::rows::plan {{A 2 da ga s} {B 2 db gb s}} off 2]
    list [llength $rows] [largest $rows segment]
} -result {2 2}

test rows-most-under {a segment of 1 finger is an error} -body {
    ortho::rows::plan {{A 2 da ga s}} off 1
} -returnCodes error -result {a segment must take at least 2 fingers, not '1'}

test rows-most-garbled {a most that is not a whole number is an error} -body {
    ortho::rows::plan {{A 2 da ga s}} off 4.5
} -returnCodes error -result {a segment must take at least 2 fingers, not '4.5'}

test rows-family-empty {a family with no members is an error} -body {
    ortho::rows::plan {} off
} -returnCodes error -result {a family with no members has no rows}

# CUTS
test rows-cut-units {a cut keeps units of two fingers whole, the lower of two even places} -body {
    lassign [ortho::rows::class_plan {{A 6 da ga s}}] fingers
    lmap piece [ortho::rows::cut $fingers 2 6] {llength $piece}
} -result {2 4}

test rows-cut-nearest {of 17 fingers, the cut falls at 8, the unit boundary nearest the middle} -body {
    lassign [ortho::rows::class_plan {{A 17 da ga s}}] fingers
    lmap piece [ortho::rows::cut $fingers 2 17] {llength $piece}
} -result {8 9}

test rows-classes-too-many {a row too short for two fingers of each class is an error} -body {
    ortho::rows::plan {{A 4 da ga s1} {B 4 db gb s2}} off 3
} -returnCodes error -result {a row of 2 source classes takes at least 4 fingers, not 3}

test rows-cut-empty {an empty run cuts into nothing} -body {
    ortho::rows::cut {} 3 8
} -result {}

# NETS AND CENTROIDS
set plain {{dummy off s s} {A ga s da} {B gb da s} {dummy off s s}}

test rows-strips-gates {a segment's strips and gates, left to right} -body {
    list [ortho::rows::strips $plain] [ortho::rows::gates $plain]
} -result {{s s da s s} {off ga gb off}}

test rows-row-nets {a row's strip and gate tracks in order of first appearance} -body {
    ortho::rows::row_nets [list $plain {{dummy off db db} {B gb db s} {dummy off s s}}]
} -result {{s da db} {off ga gb}}

test rows-centroids {centroids in pitches from the middle of each row} -body {
    ortho::rows::centroids [list [list $plain] {{{dummy off s s} {A ga s da} {dummy off da da}}}]
} -result {A {-0.25 0.5} B {0.5 0.0}}

# SIZES
# By hand: pitch 0.5 + 0.38; strips s and da down from 1.93, gates off and ga
# up from 2.30, NMOS outline 0.18 below and 0.37 above the diffusion
test rows-row-size-nmos {an NMOS row of one unit against the hand figure} -body {
    lmap value [ortho::rows::row_size sg13_hv_nmos 0.5 2.0 {{{dummy off s s} {A ga s da} {A ga da s} {dummy off s s}}}] {
        format %.2f $value
    }
} -result {3.82 3.68}

test rows-row-size-pmos {the PMOS well reaches lower than the strip tracks} -body {
    lmap value [ortho::rows::row_size sg13_hv_pmos 0.5 2.0 {{{dummy off s s} {A ga s da} {A ga da s} {dummy off s s}}}] {
        format %.2f $value
    }
} -result {3.82 4.12}

test rows-row-size-tracks {six strip nets reach below the outline} -body {
    set segment {{dummy off a a} {A g a b} {A g b c} {A g c d} {A g d e} {A g e f} {dummy off f f}}
    lmap value [ortho::rows::row_size sg13_hv_nmos 0.5 2.0 [list $segment]] {
        format %.2f $value
    }
} -result {6.46 4.87}

test rows-group-size {rows stack with a gap inside the ring, the widest sets the width} -body {
    set narrow {{{dummy off s s} {A ga s da} {A ga da s} {dummy off s s}}}
    set wide {{{dummy off s s} {A ga s da} {A ga da s} {A ga s da} {A ga da s} {dummy off s s}}}
    lmap rows [list [list $narrow $wide] [list $wide $narrow]] {
        lmap value [ortho::rows::group_size [list [dict create device sg13_hv_nmos l 0.5 w 2.0 rows $rows]]] {
            format %.2f $value
        }
    }
} -result {{8.82 11.40} {8.82 11.40}}

test rows-spine-width {lines and the gaps between them} -body {
    format %.2f [ortho::rows::spine_width {{vss 1.2} {a 0.3} {b 0.3}}]
} -result 2.60

cleanupTests
