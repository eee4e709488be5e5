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

# CF ARRAY
# Synthetic arrays of two capacitors of eight 10 um units, 46 um a side, with
# a dummy strip 1.8 um beyond each side; one damage each.
set arrays [file join $root tests cf_arrays.py]
file mkdir [file join $scratch arrays]

proc array_case {name args} {
    set target [file join $::scratch arrays $name.gds]
    lassign [run $::python $::arrays $target {*}$args] status output
    if {$status != 0} {
        error "array $args failed: $output"
    }
    return $target
}

proc check_array {name args} {
    run $::python $::check [array_case $name {*}$args] --cell cf_array
}

test rules-array-clean {the synthetic array passes} -body {
    check_array clean none
} -result {0 {layout rules: PASS cf_array, 2 capacitors of 8 units and 800.000 um2 each, centroids within 0.005 um (x 23.0000, y 23.0000 um and x 23.0000, y 23.0000 um), a dummy strip within 2.00 um along each of the four sides of the units, 4 dummies}}

# TopVia1 over MIM is the top plate's via: taken as Metal5 to TopMetal1, it would short every unit
test rules-array-topvia1 {units contacted by TopVia1 instead of Vmim pass} -body {
    check_array topvia1 none --via topvia1
} -match glob -result {0 {layout rules: PASS cf_array, 2 capacitors of 8 units and 800.000 um2 each,*4 dummies}}

test rules-array-other-cell {MIM capacitors in a cell other than cf_array are counted, not held to the array's rules} -body {
    run $python $check [array_case other strip_gap --side top --gap 3.0 --cell sc_caps] --cell sc_caps
} -result {0 {layout rules: PASS sc_caps, 2 MIM capacitors of 8 and 8 units, 4 dummies, every MIM contacted with Metal5 under it}}

test rules-array-open-top {a unit without a via on its top electrode fails} -body {
    check_array open_top open_top --capacitor A
} -match regexp -result {^1 \{layout rules: cf_array: MIM: the top electrode at x 12\.00 to 22\.00, y 12\.00 to 22\.00 um has no Vmim or TopVia1 to TopMetal1\n[^\n]*unequal unit counts[^\n]*\n[^\n]*unequal MIM area[^\n]*\n[^\n]*centroids: [^\n]*\nlayout rules: FAIL cf_array, 4 fault}

# A unit as Magic writes the kit's cap_cmim: Vmim squares, no TopVia1 over MIM
test rules-kit-cap {a kit cap_cmim drawn by Magic is one contacted capacitor} -body {
    set gds [file join $scratch arrays kit_cap.gds]
    file delete $gds
    set script [write_case kit_cap.tcl [join [list "load kit_cap -silent" "box values 0 0 0 0" \
        "magic::gencell sg13g2::cap_cmim c1 w 20 l 20" "load kit_cap -silent" "gds write $gds" \
        "quit -noprompt"] \n]]
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    lassign [run magic -dnull -noconsole -rcfile $rcfile $script] status output
    if {![file exists $gds]} {
        error "Magic wrote no GDS: $output"
    }
    run $python $check $gds --cell kit_cap
} -result {0 {layout rules: PASS kit_cap, 1 MIM capacitor of 1 unit, 0 dummies, every MIM contacted with Metal5 under it}}

# DUMMY STRIPS
foreach side {left right bottom top} edge {
    {x 0.00 um, y 0.00 to 46.00 um} {x 46.00 um, y 0.00 to 46.00 um}
    {y 0.00 um, x 0.00 to 46.00 um} {y 46.00 um, x 0.00 to 46.00 um}
} {
    test rules-array-no-strip-$side "an array without its $side dummy strip fails" -body {
        check_array no_strip_$side no_strip --side $side
    } -result [list 1 "layout rules: cf_array: dummy strip: none along the $side side of the units ($edge) covers its full length within 2.00 um, no dummy lies beyond it
layout rules: FAIL cf_array, 1 fault(s)"]
}

test rules-array-short-left {a left strip one unit short of its side fails} -body {
    check_array short_left short_strip --side left
} -result {1 {layout rules: cf_array: dummy strip: none along the left side of the units (x 0.00 um, y 0.00 to 46.00 um) covers its full length within 2.00 um, the dummies within reach cover only y 0.00 to 34.00 um
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-short-top {a top strip one unit short of its side fails} -body {
    check_array short_top short_strip --side top
} -result {1 {layout rules: cf_array: dummy strip: none along the top side of the units (y 46.00 um, x 0.00 to 46.00 um) covers its full length within 2.00 um, the dummies within reach cover only x 0.00 to 34.00 um
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-far-left {a left strip 2.5 um from the units fails} -body {
    check_array far_left strip_gap --side left --gap 2.5
} -result {1 {layout rules: cf_array: dummy strip: none along the left side of the units (x 0.00 um, y 0.00 to 46.00 um) covers its full length within 2.00 um, the nearest dummy beyond it is 2.500 um away
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-reach {a right strip 2.000 um from the units passes} -body {
    check_array reach_right strip_gap --side right --gap 2.0
} -match glob -result {0 {layout rules: PASS cf_array, *}}

test rules-array-past-reach {a right strip 2.005 um from the units fails} -body {
    check_array past_reach_right strip_gap --side right --gap 2.005
} -result {1 {layout rules: cf_array: dummy strip: none along the right side of the units (x 46.00 um, y 0.00 to 46.00 um) covers its full length within 2.00 um, the nearest dummy beyond it is 2.005 um away
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-nearest-first {of two far strips the nearer, drawn first, is named} -body {
    check_array nearest_first two_strips --side left --gap 2.5 --second-gap 3.0
} -match glob -result {1 {*the nearest dummy beyond it is 2.500 um away
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-nearest-second {of two far strips the nearer, drawn second, is named} -body {
    check_array nearest_second two_strips --side top --gap 3.0 --second-gap 2.5
} -match glob -result {1 {*none along the top side *the nearest dummy beyond it is 2.500 um away
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-halves {two strips with a space between them fail} -body {
    check_array halves two_strips --side left
} -match glob -result {1 {*none along the left side *the dummies within reach cover only y 0.00 to 22.00 um, y 24.00 to 46.00 um
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-one-near {a strip within reach and one past it fail, the near one named} -body {
    check_array one_near two_strips --side right --gap 2.5 --second-gap 1.0
} -match glob -result {1 {*none along the right side *the dummies within reach cover only y 24.00 to 46.00 um
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-staggered {two staggered strips that cover the side only together fail} -body {
    check_array staggered two_strips --side bottom --gap 1.8 --second-gap 1.3 --strip-width 0.2 --overlap 2
} -match glob -result {1 {*none along the bottom side *the dummies within reach cover it only together, no one of them alone
layout rules: FAIL cf_array, 1 fault(s)}}

# CENTROIDS
# Moving one of eight units by d moves its capacitor's centroid by d / 8.
test rules-array-centroid-limit {a unit of A moved 0.040 um, its centroid 0.005 um off, passes} -body {
    check_array centroid_limit move --capacitor A --dx 0.040
} -match glob -result {0 {layout rules: PASS cf_array, 2 capacitors of 8 units and 800.000 um2 each, centroids within 0.005 um (x 23.0050, y 23.0000 um and x 23.0000, y 23.0000 um)*}}

test rules-array-centroid-a {a unit of A moved 0.048 um right fails} -body {
    check_array centroid_a move --capacitor A --dx 0.048
} -result {1 {layout rules: cf_array: centroids: capacitor 1 (top inn, bottom outp) at x 23.0060, y 23.0000 um and capacitor 2 (top inp, bottom outn) at x 23.0000, y 23.0000 um differ by 0.0060 um in x and 0.0000 um in y, more than 0.005 um
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-centroid-b {a unit of B moved 0.048 um right fails} -body {
    check_array centroid_b move --capacitor B --dx 0.048
} -result {1 {layout rules: cf_array: centroids: capacitor 1 (top inn, bottom outp) at x 23.0000, y 23.0000 um and capacitor 2 (top inp, bottom outn) at x 23.0060, y 23.0000 um differ by 0.0060 um in x and 0.0000 um in y, more than 0.005 um
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-centroid-y-limit {a unit of B moved 0.040 um up passes} -body {
    check_array centroid_y_limit move --capacitor B --dy 0.040
} -match glob -result {0 {layout rules: PASS cf_array, *(x 23.0000, y 23.0000 um and x 23.0000, y 23.0050 um)*}}

test rules-array-centroid-y {a unit of B moved 0.048 um up fails} -body {
    check_array centroid_y move --capacitor B --dy 0.048
} -result {1 {layout rules: cf_array: centroids: capacitor 1 (top inn, bottom outp) at x 23.0000, y 23.0000 um and capacitor 2 (top inp, bottom outn) at x 23.0000, y 23.0060 um differ by 0.0000 um in x and 0.0060 um in y, more than 0.005 um
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-centroid-both {a unit of A moved 0.048 um left and down fails in both coordinates} -body {
    check_array centroid_both move --capacitor A --dx -0.048 --dy -0.048
} -match glob -result {1 {*at x 22.9940, y 22.9940 um and * differ by 0.0060 um in x and 0.0060 um in y, more than 0.005 um
layout rules: FAIL cf_array, 1 fault(s)}}

# UNITS AND AREA
# A unit split in two halves keeps its area and centroid.
test rules-array-count-a {A with a unit split in two, 9 units against 8, fails} -body {
    check_array count_a split --capacitor A
} -result {1 {layout rules: cf_array: capacitors: unequal unit counts, capacitor 1 (top inn, bottom outp), 9 units; capacitor 2 (top inp, bottom outn), 8 units
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-count-b {B with a unit split in two, 8 units against 9, fails} -body {
    check_array count_b split --capacitor B
} -result {1 {layout rules: cf_array: capacitors: unequal unit counts, capacitor 1 (top inn, bottom outp), 8 units; capacitor 2 (top inp, bottom outn), 9 units
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-area-a {a unit of A 5 nm narrower on each side fails} -body {
    check_array area_a narrow --capacitor A --width 0.005
} -result {1 {layout rules: cf_array: capacitors: unequal MIM area, capacitor 1 (top inn, bottom outp) 799.900 um2 and capacitor 2 (top inp, bottom outn) 800.000 um2
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-area-b {a unit of B 5 nm narrower on each side fails} -body {
    check_array area_b narrow --capacitor B --width 0.005
} -result {1 {layout rules: cf_array: capacitors: unequal MIM area, capacitor 1 (top inn, bottom outp) 800.000 um2 and capacitor 2 (top inp, bottom outn) 799.900 um2
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-three {a unit of B with its top on a net of its own makes three capacitors and fails} -body {
    check_array three third --capacitor B
} -result {1 {layout rules: cf_array: capacitors: 3 found, a Cf array holds exactly two: capacitor 1 (top inn, bottom outp), 8 units; capacitor 2 (top inp, bottom outn), 7 units; capacitor 3 (top an unlabelled net, bottom outn), 1 unit
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-array-no-mim {a cf_array without MIM fails} -body {
    check_array no_mim no_mim
} -result {1 {layout rules: cf_array: no MIM capacitor found in cf_array
layout rules: FAIL cf_array, 1 fault(s)}}

test rules-no-device {a cell with neither transistors nor MIM fails} -body {
    run $python $check [array_case empty no_mim --cell empty] --cell empty
} -result {1 {layout rules: empty: no transistor or MIM capacitor found in empty
layout rules: FAIL empty, 1 fault(s)}}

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

test rules-array-garbled-file {a garbled layout fails for the Cf array} -body {
    run $python $check [file join $cases garbled.gds] --cell cf_array
} -match glob -result {2 {layout rules: FAIL cf_array: * can't be read as a layout*}}

test rules-array-missing-file {a missing layout fails for the Cf array} -body {
    run $python $check [file join $scratch arrays no_such.gds] --cell cf_array
} -match glob -result {2 {layout rules: FAIL cf_array: layout file * does not exist}}

test rules-array-wrong-cell {an array's layout without the cell asked for fails} -body {
    run $python $check [array_case clean none] --cell nocell
} -match glob -result {2 {layout rules: FAIL nocell: * has no cell nocell (cells: cf_array, strip_bottom, *)}}

test rules-no-array {the pair's layout holds no Cf array} -body {
    run $python $check $clean --cell cf_array
} -match glob -result {2 {layout rules: FAIL cf_array: * has no cell cf_array*}}

# SHIELD OF THE TILE
# The drawn tile, and copies with one damage to its Metal4 stripes or their ties
set tile [file join $root build gds integrator.gds]
set shield_damage [file join $root tests damage_shield.py]
file mkdir [file join $scratch shield]

proc check_shield {name args} {
    set target [file join $::scratch shield $name.gds]
    lassign [run $::python $::shield_damage $::tile $target {*}$args] status output
    if {$status != 0} {
        error "shield damage $args failed: $output"
    }
    run $::python $::check $target --cell integrator
}

test rules-tile-clean {the drawn tile passes with its shield} -body {
    run $python $check $tile --cell integrator
} -match glob -result {0 {layout rules: PASS integrator, *6 shield stripes on vss covering 97.8% of the array, each at most 30 um wide and tied by Via3, gaps of at least 0.6 um, 12 clock nets clear of the gaps}}

test rules-tile-no-stripe {the tile without its narrowest stripe fails on the cover} -body {
    check_shield no_stripe no_stripe --stripe 6
} -match glob -result {1 {layout rules: integrator: shield: covers 90.*% of the array's outline, under 97%
layout rules: FAIL integrator, 1 fault(s)}}

test rules-tile-joined {two stripes joined across their gap make one past 30 um} -body {
    check_shield joined join --stripe 1
} -result {1 {layout rules: integrator: shield: stripe 1 is 59.81 um wide, over 30 um (x 4.39 to 64.20, y 2.29 to 116.21 um)
layout rules: FAIL integrator, 1 fault(s)}}

test rules-tile-narrow-gap {a gap 10 nm under 0.6 um fails} -body {
    check_shield narrow_gap narrow_gap --stripe 1 --width 0.01
} -match glob -result {1 {layout rules: integrator: shield: gap under 0.6 um at x 34.0? to 34.59, y 2.29 to 116.21 um
layout rules: FAIL integrator, 1 fault(s)}}

test rules-tile-untied {a stripe without its Via3 fails, and its net is not vss} -body {
    check_shield untied untied --stripe 2
} -result {1 {layout rules: integrator: shield: stripe 2 has no Via3 to tie it down (x 34.59 to 64.20, y 2.29 to 116.21 um)
layout rules: integrator: shield: stripes on unnamed, vss, not on vss alone
layout rules: FAIL integrator, 2 fault(s)}}

test rules-tile-clock-gap {a gap cut across the switches puts their clock nets under it} -body {
    lassign [check_shield cut cut --stripe 5 --at 90 50] status output
    list $status [regexp {clock net rst under a gap} $output] [regexp {clock net xsw_ron_b under a gap} $output] \
        [regexp {clock net trk under a gap} $output]
} -result {1 1 1 1}

test rules-tile-no-array {a tile without its Cf array instance fails} -body {
    set target [file join $scratch shield no_array.gds]
    lassign [run $python -c "import klayout.db as db, sys
ly = db.Layout(); ly.read(sys.argv\[1\]); top = ly.cell('integrator')
for instance in list(top.each_inst()):
    if instance.cell.name == 'cf_array':
        instance.delete()
ly.write(sys.argv\[2\])" $tile $target] status output
    run $python $check $target --cell integrator
} -result {1 {layout rules: integrator: the tile holds 0 instances of cf_array, not one
layout rules: FAIL integrator, 1 fault(s)}}

cleanupTests
