source [file join [file dirname [file normalize [info script]]] setup.tcl]

set check [file join $root layout check_rules.py]
set damage [file join $root tests damage_layout.py]
set sizer [file join $root bin ortho-sizer]

# CLEAN LAYOUTS
foreach {variant params} {pmos input_pair.params nmos input_pair_nmos.params} {
    lassign [run $sizer layout input_pair --params [file join $cases $params] \
        --build [file join $scratch $variant]] status output
    if {$status != 0} {
        error "the $variant layout could not be generated: $output"
    }
}
set clean [file join $scratch pmos gds input_pair.gds]

proc damaged {name args} {
    damaged_from $::clean $name {*}$args
}

proc damaged_from {source name args} {
    set target [file join $::scratch $name.gds]
    lassign [run $::python $::damage $source $target {*}$args] status output
    if {$status != 0} {
        error "damage $args failed: $output"
    }
    return $target
}

test rules-clean-pmos {the generated PMOS pair passes} -body {
    run $python $check $clean
} -match glob -result {0 {layout rules: PASS input_pair, 2 rows, 20 fingers,*}}

test rules-clean-nmos {the generated NMOS pair passes} -body {
    run $python $check [file join $scratch nmos gds input_pair.gds]
} -match glob -result {0 {layout rules: PASS input_pair, 2 rows, 12 fingers,*}}

# GUARD RING
test rules-ring-gap {a gap of one 5 nm grid step opens the ring} -body {
    run $python $check [damaged gap gap --width 0.005]
} -match glob -result {1 {*guard ring: open*}}

test rules-ring-missing {a pair without tap diffusion fails} -body {
    run $python $check [damaged no_ring no_ring]
} -match glob -result {1 {*guard ring: missing*}}

test rules-ring-type {a p+ ring around NWell devices ties nothing} -body {
    run $python $check [damaged p_ring p_ring]
} -match glob -result {1 {*guard ring: p+ diffusion around NWell devices*}}

test rules-ring-type-nmos {an n+ ring around substrate devices ties nothing} -body {
    run $python $check [damaged_from [file join $scratch nmos gds input_pair.gds] n_ring n_ring]
} -match glob -result {1 {*guard ring: n+ diffusion around substrate devices*}}

test rules-ring-uncontacted {a ring without contacts fails} -body {
    run $python $check [damaged uncontacted uncontacted_ring]
} -match glob -result {1 {*guard ring: not contacted*}}

# END DUMMIES
test rules-left-dummy-row1 {row 1 without its left dummy fails} -body {
    run $python $check [damaged left1 no_left --row 1]
} -match regexp -result {^1 \{[^\n]*row 1 [^\n]*no dummy at the left end[^\n]*\nlayout rules: FAIL input_pair, 1 fault}

test rules-right-dummy-row1 {row 1 without its right dummy fails} -body {
    run $python $check [damaged right1 no_right --row 1]
} -match regexp -result {^1 \{[^\n]*row 1 [^\n]*no dummy at the right end[^\n]*\nlayout rules: FAIL input_pair, 1 fault}

test rules-left-dummy-row2 {row 2 without its left dummy fails} -body {
    run $python $check [damaged left2 no_left --row 2]
} -match regexp -result {^1 \{[^\n]*row 2 [^\n]*no dummy at the left end}

test rules-right-dummy-row2 {row 2 without its right dummy fails} -body {
    run $python $check [damaged right2 no_right --row 2]
} -match regexp -result {^1 \{[^\n]*row 2 [^\n]*no dummy at the right end}

test rules-dummy-narrower {a left end dummy 5 nm narrower than its neighbour fails} -body {
    run $python $check [damaged narrow_dummy narrow --row 1 --position 0 --width 0.005]
} -match glob -result {1 {*row 1 *the dummy at the left end is L 1.000 x W 1.995 um, unlike the L 1.000 x W 2.000 um finger*}}

test rules-dummy-wider {a left end dummy 5 nm wider than its neighbour fails} -body {
    run $python $check [damaged narrow_neighbour narrow --row 1 --position 1 --width 0.005]
} -match glob -result {1 {*row 1 *the dummy at the left end is L 1.000 x W 2.000 um, unlike the L 1.000 x W 1.995 um finger*}}

test rules-dummy-narrower-right {a right end dummy 5 nm narrower than its neighbour fails} -body {
    run $python $check [damaged narrow_right narrow --row 2 --position -1 --width 0.005]
} -match glob -result {1 {*row 2 *the dummy at the right end is L 1.000 x W 1.995 um*}}

# INPUT FILES
test rules-missing-file {a missing layout fails} -body {
    run $python $check [file join $scratch no_such.gds]
} -match glob -result {2 {layout rules: FAIL input_pair: layout file * does not exist}}

test rules-garbled-file {a garbled layout fails} -body {
    run $python $check [file join $cases garbled.gds]
} -match glob -result {2 {layout rules: FAIL input_pair: * can't be read as a layout*}}

test rules-wrong-cell {a layout without the cell fails} -body {
    run $python $check $clean --cell nocell
} -match glob -result {2 {layout rules: FAIL nocell: * has no cell nocell*}}

cleanupTests
