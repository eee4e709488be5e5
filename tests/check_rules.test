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
lassign [run $sizer layout ota --sizing [file join $root build integrator sizing.tcl] \
    --build [file join $scratch ota]] status output
if {$status != 0} {
    error "the OTA layout could not be generated: $output"
}
set clean [file join $scratch pmos gds input_pair.gds]
set clean_nmos [file join $scratch nmos gds input_pair.gds]
set clean_ota [file join $scratch ota gds ota.gds]

proc damaged {name args} {
    damaged_from $::clean $name {*}$args
}

proc damaged_ota {name args} {
    damaged_from $::clean_ota $name {*}$args --cell ota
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
} -match glob -result {0 {layout rules: PASS input_pair, 1 ring, 2 rows, 20 fingers,*}}

test rules-clean-nmos {the generated NMOS pair of 4 um fingers passes} -body {
    run $python $check $clean_nmos
} -match glob -result {0 {layout rules: PASS input_pair, 1 ring, 2 rows, 12 fingers,*}}

test rules-clean-ota {the generated OTA passes, the pair's ring among its own} -body {
    run $python $check $clean_ota --cell ota
} -match regexp -result {^0 \{layout rules: PASS ota, 5 rings, [0-9]+ rows, [0-9]+ fingers, every finger in a closed guard ring, a dummy at both ends of every row\}$}

# GUARD RING OF THE PAIR
test rules-ring-gap {a gap of one 5 nm grid step opens the ring} -body {
    run $python $check [damaged gap gap --width 0.005]
} -match regexp -result {^1 \{[^\n]*guard ring: open, the tap diffusion of ring 1 \(x 5\.00 to 22\.34, y 0\.00 to 13\.48 um\) has a gap and does not enclose its 20 fingers[^\n]*\nlayout rules: FAIL input_pair, 1 fault}

test rules-ring-split {a ring cut through both sides at mid-height fails for each half} -body {
    run $python $check [damaged split split --width 0.005]
} -match regexp -result {^1 \{[^\n]*guard ring: open, the tap diffusion of ring 1 \(x 5\.00 to 22\.34, y 0\.00 to 6\.74 um\) [^\n]*y 2\.24 to 4\.24 um\n[^\n]*guard ring: open, the tap diffusion of ring 2 \(x 5\.00 to 22\.34, y 6\.75 to 13\.48 um\) [^\n]*y 7\.76 to 9\.76 um\nlayout rules: FAIL input_pair, 2 fault}

test rules-ring-split-row {a ring cut through both sides beside row 1 fails once, its two pieces named together} -body {
    run $python $check [damaged split_row split --width 0.005 --at 0.25]
} -match regexp -result {^1 \{[^\n]*guard ring: open, the tap diffusion of rings 1, 2 \(x 5\.00 to 22\.34, y 0\.00 to 13\.48 um\) has a gap and does not enclose its 20 fingers at x 6\.62 to 20\.72, y 2\.24 to 9\.76 um\nlayout rules: FAIL input_pair, 1 fault}

test rules-ring-missing {a pair without tap diffusion fails} -body {
    run $python $check [damaged no_ring no_ring]
} -match regexp -result {^1 \{[^\n]*guard ring: missing, no tap diffusion around the 20 fingers\nlayout rules: FAIL input_pair, 1 fault}

test rules-ring-type {a p+ ring around NWell devices ties nothing} -body {
    run $python $check [damaged p_ring p_ring]
} -match regexp -result {^1 \{[^\n]*guard ring: p\+ diffusion around NWell devices, ring 1 [^\n]*\nlayout rules: FAIL input_pair, 1 fault}

test rules-ring-type-nmos {an n+ ring around substrate devices ties nothing} -body {
    run $python $check [damaged_from $clean_nmos n_ring n_ring]
} -match regexp -result {^1 \{[^\n]*guard ring: n\+ diffusion around substrate devices, ring 1 [^\n]*\nlayout rules: FAIL input_pair, 1 fault}

test rules-ring-uncontacted {a ring without contacts fails} -body {
    run $python $check [damaged uncontacted uncontacted_ring]
} -match regexp -result {^1 \{[^\n]*guard ring: not contacted, ring 1 [^\n]*\nlayout rules: FAIL input_pair, 1 fault}

# The rows belong to the innermost ring: the outer one is on a net of its own
test rules-ring-nested {a contacted ring of its own net around the PMOS pair's leaves the rows with the inner one} -body {
    run $python $check [damaged nested outer_ring]
} -match glob -result {0 {layout rules: PASS input_pair, 1 ring, 2 rows, 20 fingers,*}}

test rules-ring-nested-nmos {a contacted p+ ring of its own net around the NMOS pair's leaves the rows with the inner one} -body {
    run $python $check [damaged_from $clean_nmos nested_nmos outer_ring]
} -match glob -result {0 {layout rules: PASS input_pair, 1 ring, 2 rows, 12 fingers,*}}

# GUARD RINGS OF THE OTA
# Rings 1 and 2 hold the NMOS groups, 3 and 4 the PMOS groups, 5 the pair. Row
# numbers and coordinates follow the sizing, so only the pair's are pinned.
test rules-ota-ring-gap {a 5 nm gap in the ring of an NMOS group fails} -body {
    run $python $check [damaged_ota ota_gap1 gap --ring 1 --width 0.005] --cell ota
} -match regexp -result {^1 \{[^\n]*guard ring: open, the tap diffusion of ring 1 \(x [^\n]*\nlayout rules: FAIL ota, 1 fault}

test rules-ota-ring-gap-pmos {a 5 nm gap in the ring of a PMOS group fails} -body {
    run $python $check [damaged_ota ota_gap3 gap --ring 3 --width 0.005] --cell ota
} -match regexp -result {^1 \{[^\n]*guard ring: open, the tap diffusion of ring 3 \(x [^\n]*\nlayout rules: FAIL ota, 1 fault}

test rules-ota-ring-gap-pair {a 5 nm gap in the ring of the pair placed in the OTA fails} -body {
    run $python $check [damaged_ota ota_gap5 gap --ring 5 --width 0.005] --cell ota
} -match regexp -result {^1 \{[^\n]*guard ring: open, the tap diffusion of ring 5 \(x 5\.00 to [^\n]*\nlayout rules: FAIL ota, 1 fault}

test rules-ota-ring-missing {an OTA group without its tap fails, the others pass} -body {
    run $python $check [damaged_ota ota_no_ring2 no_ring --ring 2] --cell ota
} -match regexp -result {^1 \{[^\n]*guard ring: missing, no tap diffusion around the [0-9]+ fingers at x [^\n]*\nlayout rules: FAIL ota, 1 fault}

test rules-ota-ring-type-p {a p+ ring around an OTA PMOS group fails} -body {
    run $python $check [damaged_ota ota_p_ring4 p_ring --ring 4] --cell ota
} -match regexp -result {^1 \{[^\n]*guard ring: p\+ diffusion around NWell devices, ring 4 [^\n]*\nlayout rules: FAIL ota, 1 fault}

test rules-ota-ring-type-n {an n+ ring around an OTA NMOS group fails} -body {
    run $python $check [damaged_ota ota_n_ring2 n_ring --ring 2] --cell ota
} -match regexp -result {^1 \{[^\n]*guard ring: n\+ diffusion around substrate devices, ring 2 [^\n]*\nlayout rules: FAIL ota, 1 fault}

test rules-ota-ring-uncontacted {an OTA ring without contacts fails} -body {
    run $python $check [damaged_ota ota_uncontacted3 uncontacted_ring --ring 3] --cell ota
} -match regexp -result {^1 \{[^\n]*guard ring: not contacted, ring 3 [^\n]*\nlayout rules: FAIL ota, 1 fault}

# END DUMMIES OF THE PAIR
test rules-left-dummy-row1 {row 1 without its left dummy fails} -body {
    run $python $check [damaged left1 no_left --row 1]
} -match regexp -result {^1 \{[^\n]*no dummy at the left end of ring 1 row 1 \(x 7\.96 to 20\.72, y 2\.24 to 4\.24 um\), the finger at x 8\.34 um: [^\n]*\nlayout rules: FAIL input_pair, 1 fault}

test rules-right-dummy-row1 {row 1 without its right dummy fails} -body {
    run $python $check [damaged right1 no_right --row 1]
} -match regexp -result {^1 \{[^\n]*no dummy at the right end of ring 1 row 1 [^\n]*\nlayout rules: FAIL input_pair, 1 fault}

test rules-left-dummy-row2 {row 2 without its left dummy fails} -body {
    run $python $check [damaged left2 no_left --row 2]
} -match regexp -result {^1 \{[^\n]*no dummy at the left end of ring 1 row 2 [^\n]*\nlayout rules: FAIL input_pair, 1 fault}

test rules-right-dummy-row2 {row 2 without its right dummy fails} -body {
    run $python $check [damaged right2 no_right --row 2]
} -match regexp -result {^1 \{[^\n]*no dummy at the right end of ring 1 row 2 [^\n]*\nlayout rules: FAIL input_pair, 1 fault}

test rules-left-dummy-nmos {the NMOS pair's row 2 without its left dummy fails} -body {
    run $python $check [damaged_from $clean_nmos nmos_left2 no_left --row 2]
} -match regexp -result {^1 \{[^\n]*no dummy at the left end of ring 1 row 2 [^\n]*\nlayout rules: FAIL input_pair, 1 fault}

# END DUMMIES OF THE OTA
test rules-ota-left-dummy-nmos {the first row of the lowest NMOS group without its left dummy fails} -body {
    run $python $check [damaged_ota ota_left_1_1 no_left --ring 1 --row 1] --cell ota
} -match regexp -result {^1 \{[^\n]*no dummy at the left end of ring 1 row 1 \(x [^\n]*um\)[^\n]*\nlayout rules: FAIL ota, 1 fault}

test rules-ota-right-dummy-nmos {the last row of the NMOS cascodes without its right dummy fails} -body {
    run $python $check [damaged_ota ota_right_2_last no_right --ring 2 --row -1] --cell ota
} -match regexp -result {^1 \{[^\n]*no dummy at the right end of ring 2 row [0-9]+ \(x [^\n]*um\)[^\n]*\nlayout rules: FAIL ota, 1 fault}

test rules-ota-both-dummies-nmos {two rows of the NMOS cascodes each without an end dummy fail twice} -body {
    set once [damaged_ota ota_right_2_2 no_right --ring 2 --row 2]
    run $python $check [damaged_from $once ota_right_2_2_left_2_1 no_left --ring 2 --row 1 --cell ota] --cell ota
} -match regexp -result {^1 \{[^\n]*no dummy at the left end of ring 2 row 1 [^\n]*\n[^\n]*no dummy at the right end of ring 2 row 2 [^\n]*\nlayout rules: FAIL ota, 2 fault}

test rules-ota-left-dummy-pmos {the last row of the PMOS cascodes without its left dummy fails} -body {
    run $python $check [damaged_ota ota_left_3_last no_left --ring 3 --row -1] --cell ota
} -match regexp -result {^1 \{[^\n]*no dummy at the left end of ring 3 row [0-9]+ \(x [^\n]*um\)[^\n]*\nlayout rules: FAIL ota, 1 fault}

test rules-ota-right-dummy-pmos {the first row of the PMOS sources without its right dummy fails} -body {
    run $python $check [damaged_ota ota_right_4_1 no_right --ring 4 --row 1] --cell ota
} -match regexp -result {^1 \{[^\n]*no dummy at the right end of ring 4 row 1 \(x [^\n]*um\)[^\n]*\nlayout rules: FAIL ota, 1 fault}

test rules-ota-left-dummy-pair {a row of the pair placed in the OTA without its left dummy fails} -body {
    run $python $check [damaged_ota ota_left_5_2 no_left --ring 5 --row 2] --cell ota
} -match regexp -result {^1 \{[^\n]*no dummy at the left end of ring 5 row 2 \(x [^\n]*um\)[^\n]*\nlayout rules: FAIL ota, 1 fault}

# DUMMY SIZE
test rules-dummy-narrower {a left end dummy 5 nm narrower than its neighbour fails} -body {
    run $python $check [damaged narrow_dummy narrow --row 1 --position 0 --width 0.005]
} -match glob -result {1 {*: the dummy at the left end is L 1.000 x W 1.995 um, unlike the L 1.000 x W 2.000 um finger beside it, in ring 1 row 1 (x 6.62 to 20.72, y 2.24 to 4.24 um)
layout rules: FAIL input_pair, 1 fault(s)}}

test rules-dummy-wider {a left end dummy 5 nm wider than its neighbour fails} -body {
    run $python $check [damaged narrow_neighbour narrow --row 1 --position 1 --width 0.005]
} -match glob -result {1 {*the dummy at the left end is L 1.000 x W 2.000 um, unlike the L 1.000 x W 1.995 um finger beside it, in ring 1 row 1 (*)
layout rules: FAIL input_pair, 1 fault(s)}}

test rules-dummy-narrower-right {a right end dummy 5 nm narrower than its neighbour fails} -body {
    run $python $check [damaged narrow_right narrow --row 2 --position -1 --width 0.005]
} -match glob -result {1 {*the dummy at the right end is L 1.000 x W 1.995 um, unlike the L 1.000 x W 2.000 um finger beside it, in ring 1 row 2 (*)
layout rules: FAIL input_pair, 1 fault(s)}}

test rules-dummy-wider-right {a right end dummy 5 nm wider than its neighbour fails} -body {
    run $python $check [damaged narrow_right_neighbour narrow --row 2 --position -2 --width 0.005]
} -match glob -result {1 {*the dummy at the right end is L 1.000 x W 2.000 um, unlike the L 1.000 x W 1.995 um finger beside it, in ring 1 row 2 (*)
layout rules: FAIL input_pair, 1 fault(s)}}

test rules-dummy-narrower-nmos {a 4 um NMOS end dummy 5 nm narrower than its neighbour fails} -body {
    run $python $check [damaged_from $clean_nmos nmos_narrow narrow --row 1 --position 0 --width 0.005]
} -match glob -result {1 {*the dummy at the left end is L 0.450 x W 3.995 um, unlike the L 0.450 x W 4.000 um finger beside it, in ring 1 row 1 (*)
layout rules: FAIL input_pair, 1 fault(s)}}

# The W of the dummy less that of its neighbour, from the one fault of a check
proc width_step {result} {
    lassign $result status output
    if {![regexp {\nlayout rules: FAIL ota, 1 fault} $output]
            || ![regexp {the dummy at the (left|right) end is L ([0-9.]+) x W ([0-9.]+) um, unlike the L ([0-9.]+) x W ([0-9.]+) um finger} \
                $output -> side dummy_l dummy_w neighbour_l neighbour_w]} {
        return "$status {$output}"
    }
    return [list $status $side [expr {$dummy_l == $neighbour_l}] [format %.3f [expr {$dummy_w - $neighbour_w}]]]
}

test rules-ota-dummy-narrower {an OTA end dummy 5 nm narrower than its neighbour fails} -body {
    width_step [run $python $check [damaged_ota ota_narrow narrow --ring 2 --row -1 --position -1 --width 0.005] --cell ota]
} -result {1 right 1 -0.005}

test rules-ota-dummy-wider {an OTA end dummy 5 nm wider than its neighbour fails} -body {
    width_step [run $python $check [damaged_ota ota_narrow_neighbour narrow --ring 3 --row 1 --position 1 --width 0.005] --cell ota]
} -result {1 left 1 0.005}

# INPUT FILES
test rules-missing-file {a missing layout fails} -body {
    run $python $check [file join $scratch no_such.gds]
} -match glob -result {2 {layout rules: FAIL input_pair: layout file * does not exist}}

test rules-garbled-file {a garbled layout fails} -body {
    run $python $check [file join $cases garbled.gds]
} -match glob -result {2 {layout rules: FAIL input_pair: * can't be read as a layout*}}

test rules-garbled-file-ota {a garbled layout fails for the OTA too} -body {
    run $python $check [file join $cases garbled.gds] --cell ota
} -match glob -result {2 {layout rules: FAIL ota: * can't be read as a layout*}}

test rules-wrong-cell {a layout without the cell fails} -body {
    run $python $check $clean --cell nocell
} -match glob -result {2 {layout rules: FAIL nocell: * has no cell nocell*}}

test rules-no-ota {the pair's layout holds no OTA} -body {
    run $python $check $clean --cell ota
} -match glob -result {2 {layout rules: FAIL ota: * has no cell ota*}}

cleanupTests
