source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::cf_layout

set cf_gds [file join $root build gds cf_array.gds]
set sizing_file [file join $root build integrator sizing.tcl]

set eight [ortho::cf_layout::choose 8 7.75e-12]
set fifty_two [ortho::cf_layout::choose 52 7.75e-12]

proc close_to {first second} {
    return [expr {abs($first - $second) < 1e-6}]
}

# Centroids of both capacitors against the middle of the units' bounding box
proc centred {plan} {
    lassign [dict get $plan active] x0 y0 x1 y1
    set middle [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    set outline [list [expr {[dict get $plan width] / 2.0}] [expr {[dict get $plan height] / 2.0}]]
    set result {}
    dict for {cap point} [ortho::cf_layout::centroids $plan] {
        foreach value $point expected $middle edge $outline {
            lappend result [close_to $value $expected] [close_to $value $edge]
        }
    }
    return $result
}

proc shapes_of {plan layer role} {
    return [lmap item [dict get $plan shapes] {
        if {[dict get $item layer] ne $layer || [dict get $item role] ne $role} continue
        set item
    }]
}

# UNIT CAPACITANCE
test cf-unit-cap {area and perimeter terms of the kit's model} -body {
    list [format %.4e [ortho::cf_layout::unit_cap 10.0]] [format %.4e [ortho::cf_layout::unit_cap 25.36]]
} -result {1.5160e-13 9.6875e-13}

# CHOICE
test cf-choose-eight {eight units give Cf within 0.1 % on a 4 x 4 array} -body {
    set cf [expr {8 * [ortho::cf_layout::unit_cap [dict get $eight side]]}]
    list [dict get $eight side] [dict get $eight rows] [dict get $eight columns] \
        [expr {abs($cf - 7.75e-12) / 7.75e-12 < 1e-3}] [close_to [dict get $eight side] [ortho::cf_layout::snap [dict get $eight side]]]
} -result {25.36 4 4 1 1}

test cf-choose-fifty-two {52 units give Cf within 0.1 % on an 8 x 13 array} -body {
    set cf [expr {52 * [ortho::cf_layout::unit_cap [dict get $fifty_two side]]}]
    list [dict get $fifty_two side] [dict get $fifty_two rows] [dict get $fifty_two columns] \
        [expr {abs($cf - 7.75e-12) / 7.75e-12 < 1e-3}]
} -result {9.915 8 13 1}

test cf-choose-least {the choice has the least area of every arrangement tried} -body {
    set side [dict get $fifty_two side]
    set areas [lmap arrangement [ortho::cf_layout::arrangements 52] {
        lassign $arrangement rows columns
        lindex [ortho::cf_layout::estimate [dict create side $side rows $rows columns $columns]] 0
    }]
    list [llength $areas] [close_to [dict get $fifty_two area] [tcl::mathfunc::min {*}$areas]]
} -result {4 1}

test cf-choose-two {of two arrangements of unequal area, either order picks the smaller} -body {
    set side [dict get $eight side]
    set square [lindex [ortho::cf_layout::estimate [dict create side $side rows 4 columns 4]] 0]
    set tall [lindex [ortho::cf_layout::estimate [dict create side $side rows 8 columns 2]] 0]
    set picks [lmap order {{{4 4} {8 2}} {{8 2} {4 4}}} {
        set chosen [ortho::cf_layout::choose 8 7.75e-12 $order]
        list [dict get $chosen rows] [dict get $chosen columns]
    }]
    list [expr {$tall - $square > 100.0}] $picks
} -result {1 {{4 4} {4 4}}}

test cf-choose-estimate {the chosen area, width and height are those of estimate} -body {
    lassign [ortho::cf_layout::estimate $eight] area width height
    list [close_to $area [dict get $eight area]] [close_to $width [dict get $eight width]] \
        [close_to $height [dict get $eight height]]
} -result {1 1 1}

test cf-choose-grid {a Cf that falls between two grid sides by more than 0.1 % is an error} -body {
    ortho::cf_layout::choose 8 [expr {8 * [ortho::cf_layout::unit_cap 2.3025]}]
} -returnCodes error -match glob -result {units of 2.30* um give Cf 0.2* % off, over the 0.1 % that the grid allows}

test cf-choose-cf {a Cf that is not a positive number is an error} -body {
    list [catch {ortho::cf_layout::choose 8 0} zero] $zero [catch {ortho::cf_layout::choose 8 7.75p} garbled] $garbled
} -result {1 {Cf must be a positive number of farad, not "0"} 1 {Cf must be a positive number of farad, not "7.75p"}}

# UNIT COUNT
test cf-units-odd {an odd count a capacitor is an error} -body {
    ortho::cf_layout::choose 9 7.75e-12
} -returnCodes error -result {9 units a capacitor is odd: two equal odd counts cannot share an exact centroid on a grid}

test cf-units-seven {seven units a capacitor is an error} -body {
    ortho::cf_layout::choose 7 7.75e-12
} -returnCodes error -result {7 units a capacitor is under the least of 8}

test cf-units-six {six units, even but under eight, is an error} -body {
    ortho::cf_layout::choose 6 7.75e-12
} -returnCodes error -result {6 units a capacitor is under the least of 8}

test cf-units-garbled {a count that is not a whole number is an error} -body {
    ortho::cf_layout::choose 8.0 7.75e-12
} -returnCodes error -result {units a capacitor must be a whole number, not "8.0"}

# UNIT SIDE
test cf-side-most {a unit of exactly 75 um plans, one 5 nm larger is over MIM.g} -body {
    set limit [ortho::cf_layout::choose 8 [expr {8 * [ortho::cf_layout::unit_cap 75.0]}]]
    list [dict get $limit side] [catch {ortho::cf_layout::choose 8 [expr {8 * [ortho::cf_layout::unit_cap 75.005]}]} message] $message
} -result {75.0 1 {a unit of 75.005 um has 5625.8 um2 of MIM, above the MIM.g limit of 5625 um2}}

test cf-side-kit-least {a unit under the kit's least cap_cmim is an error} -body {
    list [catch {ortho::cf_layout::plan {side 1.13 units 8 rows 4 columns 4}} width] $width \
        [catch {ortho::cf_layout::plan {side 1.14 units 8 rows 4 columns 4}} area] $area
} -result {1 {a unit of 1.130 um is under the kit's least cap_cmim (1.14 um a side, 1.30 um2; MIM.a, MIM.f)} 1 {a unit of 1.140 um is under the kit's least cap_cmim (1.14 um a side, 1.30 um2; MIM.a, MIM.f)}}

test cf-side-drawn-least {a unit of 2.3 um plans, 5 nm less can't take a TopVia2} -body {
    set plan [ortho::cf_layout::plan {side 2.3 units 8 rows 4 columns 4}]
    list [dict get $plan side] [catch {ortho::cf_layout::plan {side 2.295 units 8 rows 4 columns 4}} message] $message
} -result {2.3 1 {a unit of 2.295 um is under the 2.30 um that a TopVia2 on its top plate needs}}

test cf-side-garbled {a side that is not a number is an error} -body {
    ortho::cf_layout::plan {side wide units 8 rows 4 columns 4}
} -returnCodes error -result {the unit side must be a positive number of um, not "wide"}

# ARRANGEMENT
test cf-plan-inconsistent {rows x columns other than twice the units is an error} -body {
    ortho::cf_layout::plan {side 25.36 units 8 rows 4 columns 3}
} -returnCodes error -result {4 rows x 3 columns hold 12 units, not the 16 of two capacitors of 8}

test cf-plan-rows {rows that are no multiple of four are an error} -body {
    ortho::cf_layout::plan {side 25.36 units 8 rows 2 columns 8}
} -returnCodes error -result {2 rows can't repeat a b b a: rows of one capacitor need a multiple of four for a common centroid in y}

test cf-plan-missing {a Cf without its columns is an error} -body {
    ortho::cf_layout::plan {side 25.36 units 8 rows 4}
} -returnCodes error -result {the Cf array has no columns}

test cf-plan-narrow {a single column of 7.4 um plans, 5 nm less is too narrow for the two straps} -body {
    set plan [ortho::cf_layout::plan {side 7.4 units 8 rows 16 columns 1}]
    list [dict get $plan columns] [catch {ortho::cf_layout::plan {side 7.395 units 8 rows 16 columns 1}} message] $message
} -result {1 1 {1 columns of 7.395 um are 7.395 um wide, under the 7.40 um that the two top plate straps need}}

test cf-arrangements {rows in multiples of four that divide both capacitors' units} -body {
    list [ortho::cf_layout::arrangements 8] [ortho::cf_layout::arrangements 52]
} -result {{{4 4} {8 2} {16 1}} {{4 26} {8 13} {52 2} {104 1}}}

test cf-pattern {rows from the bottom} -body {
    list [ortho::cf_layout::pattern 4] [ortho::cf_layout::pattern 8] [ortho::cf_layout::blocks 8]
} -result {{a b b a} {a b b a a b b a} {{a 0 0} {b 1 1} {b 2 2} {a 3 3} {a 4 4} {b 5 5} {b 6 6} {a 7 7}}}

# CENTROIDS
test cf-centroid-eight {both centroids at the array's middle with 8 units a capacitor} -body {
    centred [ortho::cf_layout::plan $eight]
} -result {1 1 1 1 1 1 1 1}

test cf-centroid-fifty-two {both centroids at the array's middle with 52 units a capacitor} -body {
    centred [ortho::cf_layout::plan $fifty_two]
} -result {1 1 1 1 1 1 1 1}

test cf-centroid-moved {one unit moved shifts its capacitor's centroid} -body {
    set plan [ortho::cf_layout::plan $eight]
    set shapes {}
    set moved 0
    foreach item [dict get $plan shapes] {
        if {!$moved && [dict get $item layer] eq "mim" && [dict get $item role] eq "unit" && [dict get $item cap] eq "b"} {
            lassign [dict get $item box] x0 y0 x1 y1
            dict set item box [list [expr {$x0 + 1.0}] $y0 [expr {$x1 + 1.0}] $y1]
            set moved 1
        }
        lappend shapes $item
    }
    dict set plan shapes $shapes
    set centroids [ortho::cf_layout::centroids $plan]
    format %.4f [expr {[lindex [dict get $centroids b] 0] - [lindex [dict get $centroids a] 0]}]
} -result 0.1250

test cf-centroid-empty {a plan without units of one capacitor is an error} -body {
    set plan [ortho::cf_layout::plan $eight]
    dict set plan shapes [lmap item [dict get $plan shapes] {
        if {[dict exists $item cap] && [dict get $item cap] eq "a"} continue
        set item
    }]
    ortho::cf_layout::centroids $plan
} -returnCodes error -result {the plan has no unit of capacitor a}

# UNITS AND PLATES
test cf-plan-units {every unit a square of the side, the units of each capacitor counted} -body {
    set plan [ortho::cf_layout::plan $fifty_two]
    set counts {a 0 b 0}
    set faults {}
    foreach item [shapes_of $plan mim unit] {
        lassign [dict get $item box] x0 y0 x1 y1
        if {![close_to [expr {$x1 - $x0}] 9.915] || ![close_to [expr {$y1 - $y0}] 9.915]} {
            lappend faults [dict get $item box]
        }
        dict incr counts [dict get $item cap]
    }
    list $counts $faults
} -result {{a 52 b 52} {}}

test cf-plan-rows-span {each row holds one capacitor across every column} -body {
    set plan [ortho::cf_layout::plan $eight]
    set rows {}
    foreach item [shapes_of $plan mim unit] {
        dict lappend rows [dict get $item row] [dict get $item cap]
    }
    dict map {row caps} $rows {lsort -unique $caps}
} -result {0 a 1 b 2 b 3 a}

test cf-plan-plates {one bottom and one top plate for each row, on its capacitor's nets} -body {
    set plan [ortho::cf_layout::plan $eight]
    list [lmap item [shapes_of $plan metal5 plate] {dict get $item net}] \
        [lmap item [shapes_of $plan topmetal1 plate] {dict get $item net}]
} -result {{bottom_a bottom_b bottom_b bottom_a} {top_a top_b top_b top_a}}

test cf-plan-layers {nothing below Metal5} -body {
    set plan [ortho::cf_layout::plan $fifty_two]
    lsort -unique [lmap item [dict get $plan shapes] {dict get $item layer}]
} -result {metal5 mim topmetal1 topmetal2 topvia1 topvia2 vmim}

# DUMMY STRIPS
test cf-dummy-strips {a strip on each side, along the units' whole side, within 2 um of them} -body {
    set plan [ortho::cf_layout::plan $eight]
    lassign [dict get $plan active] ax0 ay0 ax1 ay1
    set result {}
    foreach item [shapes_of $plan mim dummy] {
        lassign [dict get $item box] x0 y0 x1 y1
        set side [dict get $item side]
        switch $side {
            left   {set fits [expr {$y0 <= $ay0 && $y1 >= $ay1 && $ax0 - $x1 <= 2.0}]}
            right  {set fits [expr {$y0 <= $ay0 && $y1 >= $ay1 && $x0 - $ax1 <= 2.0}]}
            bottom {set fits [expr {$x0 <= $ax0 && $x1 >= $ax1 && $ay0 - $y1 <= 2.0}]}
            top    {set fits [expr {$x0 <= $ax0 && $x1 >= $ax1 && $y0 - $ay1 <= 2.0}]}
        }
        lappend result $side [dict get $item net] $fits
    }
    set result
} -result {left bottom_a 1 bottom bottom_a 1 right bottom_b 1 top bottom_b 1}

test cf-dummy-shorted {each strip's top contact, plate and Metal5 are on its own net, with one TopVia1 for each pair} -body {
    set plan [ortho::cf_layout::plan $eight]
    set nets {}
    foreach layer {vmim topmetal1 metal5} {
        lappend nets [lmap item [shapes_of $plan $layer dummy] {dict get $item net}]
    }
    lappend nets [lmap item [dict get $plan shapes] {
        if {[dict get $item layer] ne "topvia1"} continue
        dict get $item net
    }]
} -result {{bottom_a bottom_a bottom_b bottom_b} {bottom_a bottom_a bottom_b bottom_b} {bottom_a bottom_a bottom_b bottom_b} {bottom_a bottom_b}}

test cf-dummies {the schematic's strips: shorted cap_cmim of each strip's size} -body {
    ortho::cf_layout::dummies {side 10.0 units 8 rows 4 columns 4}
} -result {{kind cap name XCFDA1 model cap_cmim plus bottom_a minus bottom_a w 1.140 l 45.400} {kind cap name XCFDA2 model cap_cmim plus bottom_a minus bottom_a w 41.800 l 1.140} {kind cap name XCFDB1 model cap_cmim plus bottom_b minus bottom_b w 1.140 l 45.400} {kind cap name XCFDB2 model cap_cmim plus bottom_b minus bottom_b w 41.800 l 1.140}}

# OUTLINE
# 4 x 4 units of 10 um: 40 + 3 x 0.6 wide and 40 + 3 x 1.8 high, with
# 1.8 + 1.14 + 0.6 um of strip and Metal5 on every side
test cf-estimate-hand {estimate of a small plan against the hand figures} -body {
    set cf {side 10.0 units 8 rows 4 columns 4}
    lassign [ortho::cf_layout::estimate $cf] area width height
    set plan [ortho::cf_layout::plan $cf]
    list [format %.4f $area] [format %.2f $width] [format %.2f $height] \
        [close_to [dict get $plan width] 48.88] [close_to [dict get $plan height] 52.48]
} -result {2565.2224 48.88 52.48 1 1}

test cf-estimate-missing {an estimate without the side is an error} -body {
    ortho::cf_layout::estimate {rows 4 columns 4}
} -returnCodes error -result {the Cf array has no side}

test cf-plan-inside {every shape lies inside the outline} -body {
    set plan [ortho::cf_layout::plan $fifty_two]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set outside {}
    foreach item [dict get $plan shapes] {
        lassign [dict get $item box] x0 y0 x1 y1
        if {$x0 < -1e-9 || $y0 < -1e-9 || $x1 > $width + 1e-9 || $y1 > $height + 1e-9} {
            lappend outside $item
        }
    }
    set outside
} -result {}

# ESTIMATE AGAINST THE DRAWN OUTLINE
set outline_script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print("%.4f %.4f" % (box.width(), box.height()))
}

test cf-estimate-gds {the estimate is within 1 % of the outline of build/gds/cf_array.gds} -body {
    if {![file exists $cf_gds]} {
        error "$cf_gds is missing: generate the Cf array's layout first"
    }
    package require ortho::sizer
    set design [ortho::sizer::read_sizing $sizing_file]
    lassign [run $python -c $outline_script $cf_gds] status output
    if {$status != 0} {
        error "the outline of $cf_gds can't be read: $output"
    }
    lassign $output drawn_width drawn_height
    lassign [ortho::cf_layout::estimate [dict get $design parts cf]] area width height
    set faults {}
    foreach what {area width height} estimated [list $area $width $height] \
            drawn [list [expr {$drawn_width * $drawn_height}] $drawn_width $drawn_height] {
        if {abs($estimated - $drawn) > 0.01 * $drawn} {
            lappend faults [format {%s %.2f estimated, %.2f drawn} $what $estimated $drawn]
        }
    }
    set faults
} -result {}

# SHIELD LOAD
# Two rows of 105.04 x 26.56 um and two strips of 2.34 um along 110.98 and 107.38 um,
# less their 2.34 um square corner: 6,085.21 um2 by hand on either side
test cf-plate-areas {the Metal5 area of each capacitor's bottom plates against the hand sum} -body {
    set areas [ortho::cf_layout::plate_areas [ortho::cf_layout::plan $eight]]
    set hand [expr {2 * 105.04 * 26.56 + 2.34 * 110.98 + 107.38 * 2.34 - 2.34 * 2.34}]
    list [close_to [dict get $areas bottom_a] $hand] [close_to [dict get $areas bottom_b] $hand] [format %.2f $hand]
} -result {1 1 6085.21}

test cf-shield-load {the sizer's load beyond the devices is the wiring allowance and the shield under one side's plates} -body {
    package require ortho::sizer
    set spec [ortho::sizer::read_spec [file join $root spec integrator.tcl]]
    set shielded [ortho::sizer::output_extra $spec]
    dict set spec shield_area_cap 0.0
    list [format %.4e $shielded] [format %.4e [ortho::sizer::output_extra $spec]] \
        [format %.4e [expr {0.1e-12 + 6085.2116 * 68e-18}]]
} -result {5.1379e-13 1.0000e-13 5.1379e-13}

cleanupTests
