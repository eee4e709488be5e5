package provide ortho::cf_layout 1.0

# Both feedback capacitors as one array of square cap_cmim units, one capacitor
# to a row and the rows a b b a from the bottom, so the capacitors interleave in
# y only and every row spans all columns. The Metal5 of each a row joins the
# left dummy strip and of each b row the right one, and the top plates rise to
# two TopMetal2 straps over the array.
namespace eval ::ortho::cf_layout {
    namespace export unit_cap choose plan centroids estimate dummies

    # cap_cmim of the kit's model, per um2 of area and um of perimeter
    variable area_cap 1.5e-15
    variable edge_cap 40e-18

    # DRAWING RULES (um)
    variable geometry {
        grid          0.005
        same_gap      0.60
        other_gap     1.80
        plate_over    0.60
        top_inset     0.20
        strip_w       1.14
        strip_gap     1.80
        strip_top     0.25
        via1          0.62
        strap_w       2.00
        strap_offset  2.50
        vmim_least    1.14
        via2_least    1.90
    }

    # Kit limits of one unit: MIM.a width, MIM.f and MIM.g area
    variable least_side 1.14
    variable least_area 1.30
    variable most_area 5625.0

    variable tolerance 1e-3      ;# of Cf, from the side's grid
    variable least_units 8       ;# a capacitor
}

proc ::ortho::cf_layout::rule {name} {
    variable geometry
    return [dict get $geometry $name]
}

proc ::ortho::cf_layout::unit_cap {side} {
    variable area_cap
    variable edge_cap
    return [expr {$area_cap * $side * $side + $edge_cap * 4.0 * $side}]
}

# Outline to the units' bounding box on every side: the strip's gap, the strip
# and the Metal5 around it
proc ::ortho::cf_layout::margin {} {
    return [expr {[rule strip_gap] + [rule strip_w] + [rule plate_over]}]
}

proc ::ortho::cf_layout::snap {value} {
    set grid [rule grid]
    return [expr {double([format %.3f [expr {round($value / $grid) * $grid}]])}]
}

# CHECKS
proc ::ortho::cf_layout::check_units {units} {
    variable least_units
    if {![string is entier -strict $units]} {
        error "units a capacitor must be a whole number, not \"$units\""
    }
    if {$units < $least_units} {
        error "$units units a capacitor is under the least of $least_units"
    }
    if {$units % 2 != 0} {
        error "$units units a capacitor is odd: two equal odd counts cannot share an exact centroid on a grid"
    }
}

proc ::ortho::cf_layout::check_side {side} {
    variable least_side
    variable least_area
    variable most_area
    if {![string is double -strict $side] || $side <= 0} {
        error "the unit side must be a positive number of um, not \"$side\""
    }
    set area [expr {$side * $side}]
    if {$side < $least_side - 1e-9 || $area < $least_area - 1e-9} {
        error [format "a unit of %.3f um is under the kit's least cap_cmim (%.2f um a side, %.2f um2; MIM.a, MIM.f)" \
            $side $least_side $least_area]
    }
    if {$area > $most_area + 1e-9} {
        error [format "a unit of %.3f um has %.1f um2 of MIM, above the MIM.g limit of %.0f um2" $side $area $most_area]
    }
    set least_drawn [expr {[rule via2_least] + 2 * [rule top_inset]}]
    if {$side < $least_drawn - 1e-9} {
        error [format "a unit of %.3f um is under the %.2f um that a TopVia2 on its top plate needs" $side $least_drawn]
    }
}

proc ::ortho::cf_layout::check_arrangement {units rows columns} {
    foreach {name value} [list rows $rows columns $columns] {
        if {![string is entier -strict $value] || $value < 1} {
            error "$name must be a whole number of at least 1, not \"$value\""
        }
    }
    if {$rows * $columns != 2 * $units} {
        error "$rows rows x $columns columns hold [expr {$rows * $columns}] units, not the [expr {2 * $units}] of two capacitors of $units"
    }
    if {$rows % 4 != 0} {
        error "$rows rows can't repeat a b b a: rows of one capacitor need a multiple of four for a common centroid in y"
    }
}

# ARRANGEMENT
# Capacitor of each row, bottom to top
proc ::ortho::cf_layout::pattern {rows} {
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [expr {$row % 4 == 0 || $row % 4 == 3 ? "a" : "b"}]
    }
    return $result
}

# Every row has plates of its own, 1.8 um from the next, even where the next row
# is of the same capacitor: a plate shared by two rows of b and not by the two
# rows of a left the extracted a 9.4 fF above b.
proc ::ortho::cf_layout::active_size {side rows columns} {
    set width [expr {$columns * $side + ($columns - 1) * [rule same_gap]}]
    set height [expr {$rows * $side + ($rows - 1) * [rule other_gap]}]
    return [list [snap $width] [snap $height]]
}

# Least active width that the two straps and their TopVia2 need inside the top plates
proc ::ortho::cf_layout::least_width {} {
    return [expr {2 * ([rule strap_offset] + [rule strap_w] / 2.0 + [rule top_inset])}]
}

proc ::ortho::cf_layout::estimate {cf} {
    foreach key {side rows columns} {
        if {![dict exists $cf $key]} {
            error "the Cf array has no $key"
        }
    }
    lassign [active_size [dict get $cf side] [dict get $cf rows] [dict get $cf columns]] active_width active_height
    set width [snap [expr {$active_width + 2 * [margin]}]]
    set height [snap [expr {$active_height + 2 * [margin]}]]
    return [list [expr {$width * $height}] $width $height]
}

proc ::ortho::cf_layout::arrangements {units} {
    set result {}
    for {set rows 4} {$rows <= 2 * $units} {incr rows 4} {
        if {(2 * $units) % $rows == 0} {
            lappend result [list $rows [expr {2 * $units / $rows}]]
        }
    }
    return $result
}

# Side of the unit that gives cf with units of it, on the grid
proc ::ortho::cf_layout::side_for {units cf} {
    variable area_cap
    variable edge_cap
    variable tolerance
    set each [expr {double($cf) / $units}]
    set perimeter [expr {4.0 * $edge_cap}]
    set exact [expr {(-$perimeter + sqrt($perimeter ** 2 + 4.0 * $area_cap * $each)) / (2.0 * $area_cap)}]
    set side [snap $exact]
    check_side $side
    set error [expr {abs($units * [unit_cap $side] - $cf) / $cf}]
    if {$error >= $tolerance} {
        error [format "units of %.3f um give Cf %.3f %% off, over the %.1f %% that the grid allows" \
            $side [expr {100 * $error}] [expr {100 * $tolerance}]]
    }
    return $side
}

proc ::ortho::cf_layout::choose {units cf {arrangements {}}} {
    check_units $units
    if {![string is double -strict $cf] || $cf <= 0} {
        error "Cf must be a positive number of farad, not \"$cf\""
    }
    set side [side_for $units $cf]
    if {[llength $arrangements] == 0} {
        set arrangements [arrangements $units]
    }
    set best {}
    foreach arrangement $arrangements {
        lassign $arrangement rows columns
        check_arrangement $units $rows $columns
        if {[lindex [active_size $side $rows $columns] 0] < [least_width] - 1e-9} continue
        lassign [estimate [dict create side $side rows $rows columns $columns]] area width height
        # ties go to fewer rows, whatever the order tried
        if {$best eq "" || $area < [dict get $best area] - 1e-9 ||
                (abs($area - [dict get $best area]) <= 1e-9 && $rows < [dict get $best rows])} {
            set best [dict create side $side units $units rows $rows columns $columns \
                area $area width $width height $height]
        }
    }
    if {$best eq ""} {
        error [format "no arrangement of %d units of %.3f um is %.2f um wide, as the two top plate straps need" \
            [expr {2 * $units}] $side [least_width]]
    }
    return $best
}

# PLAN
proc ::ortho::cf_layout::box {x0 y0 x1 y1} {
    return [list [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

proc ::ortho::cf_layout::grow {box by} {
    lassign $box x0 y0 x1 y1
    return [box [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc ::ortho::cf_layout::shape {layer role net box args} {
    return [dict create layer $layer role $role net $net box $box {*}$args]
}

proc ::ortho::cf_layout::overlaps {first second} {
    lassign $first ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

# Plated rows: {capacitor first last}, one row each
proc ::ortho::cf_layout::blocks {rows} {
    set result {}
    foreach cap [pattern $rows] row [lsearch -all [pattern $rows] *] {
        lappend result [list $cap $row $row]
    }
    return $result
}

# Top plate contact of a unit, split around a TopVia2 band that crosses it
proc ::ortho::cf_layout::contacts {unit bands} {
    set pieces [list [grow $unit -[rule top_inset]]]
    foreach band $bands {
        set next {}
        foreach piece $pieces {
            if {![overlaps $piece $band]} {
                lappend next $piece
                continue
            }
            lassign $piece x0 y0 x1 y1
            lassign $band bx0 by0 bx1 by1
            foreach part [list [list $x0 $y0 $bx0 $y1] [list $bx1 $y0 $x1 $y1]] {
                lassign $part px0 py0 px1 py1
                if {$px1 - $px0 >= [rule vmim_least] - 1e-9} {
                    lappend next [box $px0 $py0 $px1 $py1]
                }
            }
        }
        set pieces $next
    }
    return $pieces
}

proc ::ortho::cf_layout::plan {cf} {
    foreach key {side units rows columns} {
        if {![dict exists $cf $key]} {
            error "the Cf array has no $key"
        }
    }
    set side [dict get $cf side]
    set units [dict get $cf units]
    set rows [dict get $cf rows]
    set columns [dict get $cf columns]
    check_units $units
    check_side $side
    check_arrangement $units $rows $columns
    lassign [active_size $side $rows $columns] active_width active_height
    if {$active_width < [least_width] - 1e-9} {
        error [format "%d columns of %.3f um are %.3f um wide, under the %.2f um that the two top plate straps need" \
            $columns $side $active_width [least_width]]
    }
    lassign [estimate $cf] area width height
    set margin [margin]
    set same [rule same_gap]
    set other [rule other_gap]
    set over [rule plate_over]
    set caps [pattern $rows]

    # ROWS
    set row_y {}
    set y $margin
    for {set row 0} {$row < $rows} {incr row} {
        if {$row > 0} {
            set y [expr {$y + $side + $other}]
        }
        lappend row_y [snap $y]
    }
    set left $margin
    set right [snap [expr {$margin + $active_width}]]
    set bottom $margin
    set top [snap [expr {$margin + $active_height}]]
    set middle [expr {($left + $right) / 2.0}]

    # STRAPS
    set half [expr {[rule strap_w] / 2.0}]
    set offset [rule strap_offset]
    set straps [dict create \
        a [box [expr {$middle - $offset - $half}] 0 [expr {$middle - $offset + $half}] $height] \
        b [box [expr {$middle + $offset - $half}] 0 [expr {$middle + $offset + $half}] $height]]
    set shapes {}
    foreach cap {a b} {
        lappend shapes [shape topmetal2 strap top_$cap [dict get $straps $cap]]
    }

    # BLOCKS: plates, the Metal5 reaching its side's strip, TopVia2 to the strap
    set bands {a {} b {}}
    foreach block [blocks $rows] {
        lassign $block cap first last
        set mim [box $left [lindex $row_y $first] $right [expr {[lindex $row_y $last] + $side}]]
        lassign [grow $mim $over] px0 py0 px1 py1
        if {$cap eq "a"} {
            set px0 [expr {$left - [rule strip_gap] + $over}]
        } else {
            set px1 [expr {$right + [rule strip_gap] - $over}]
        }
        lappend shapes [shape metal5 plate bottom_$cap [box $px0 $py0 $px1 $py1]]
        set plate [grow $mim -[rule top_inset]]
        lappend shapes [shape topmetal1 plate top_$cap $plate]
        lassign $plate tx0 ty0 tx1 ty1
        lassign [dict get $straps $cap] sx0 sy0 sx1 sy1
        set band [box $sx0 $ty0 $sx1 $ty1]
        dict lappend bands $cap $band
        lappend shapes [shape topvia2 wiring top_$cap $band]
    }

    # UNITS
    for {set row 0} {$row < $rows} {incr row} {
        set cap [lindex $caps $row]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$left + $column * ($side + $same)}]
            set unit [box $x [lindex $row_y $row] [expr {$x + $side}] [expr {[lindex $row_y $row] + $side}]]
            lappend shapes [shape mim unit top_$cap $unit cap $cap row $row column $column]
            foreach piece [contacts $unit [dict get $bands $cap]] {
                lappend shapes [shape vmim unit top_$cap $piece cap $cap]
            }
        }
    }

    # DUMMY STRIPS
    # Each strip's top is tied to its Metal5 through one TopVia1 in the corner
    # its pair shares: left and bottom on bottom_a, right and top on bottom_b.
    set near [rule strip_gap]
    set far [expr {[rule strip_gap] + [rule strip_w]}]
    set cover [rule strip_top]
    set strips [list \
        left   a [box [expr {$left - $far}] $bottom [expr {$left - $near}] $top] \
        bottom a [box $left [expr {$bottom - $far}] $right [expr {$bottom - $near}]] \
        right  b [box [expr {$right + $near}] $bottom [expr {$right + $far}] $top] \
        top    b [box $left [expr {$top + $near}] $right [expr {$top + $far}]]]
    foreach {side_name cap strip} $strips {
        set net bottom_$cap
        lassign $strip x0 y0 x1 y1
        lassign [grow $strip $over] mx0 my0 mx1 my1
        lassign [grow $strip $cover] tx0 ty0 tx1 ty1
        switch $side_name {
            left   {set my0 0.0; set ty0 [expr {$bottom - $far - $cover}]}
            bottom {set mx0 0.0; set tx0 [expr {$left - $far - $cover}]}
            right  {set my1 $height; set ty1 [expr {$top + $far + $cover}]}
            top    {set mx1 $width; set tx1 [expr {$right + $far + $cover}]}
        }
        lappend shapes [shape mim dummy $net $strip side $side_name]
        # the contact takes the strip's whole width, which is the least it may have
        if {$side_name in {left right}} {
            set contact [box $x0 [expr {$y0 + [rule top_inset]}] $x1 [expr {$y1 - [rule top_inset]}]]
        } else {
            set contact [box [expr {$x0 + [rule top_inset]}] $y0 [expr {$x1 - [rule top_inset]}] $y1]
        }
        lappend shapes [shape vmim dummy $net $contact side $side_name]
        lappend shapes [shape metal5 dummy $net [box $mx0 $my0 $mx1 $my1] side $side_name]
        lappend shapes [shape topmetal1 dummy $net [box $tx0 $ty0 $tx1 $ty1] side $side_name]
    }
    set half_via [expr {[rule via1] / 2.0}]
    set centre [expr {([rule strip_gap] + $far) / 2.0}]
    foreach {cap x y} [list a [expr {$left - $centre}] [expr {$bottom - $centre}] \
            b [expr {$right + $centre}] [expr {$top + $centre}]] {
        lappend shapes [shape topvia1 wiring bottom_$cap \
            [box [expr {$x - $half_via}] [expr {$y - $half_via}] [expr {$x + $half_via}] [expr {$y + $half_via}]]]
    }

    return [dict create side $side units $units rows $rows columns $columns pattern $caps \
        width $width height $height area $area active [list $left $bottom $right $top] \
        straps $straps shapes $shapes]
}

# FIGURES
# Metal5 area (um2) of each capacitor's bottom plates with their dummy strips:
# {bottom_a area bottom_b area}. Strips of one net that cross count once.
proc ::ortho::cf_layout::plate_areas {plan} {
    set result [dict create]
    foreach net {bottom_a bottom_b} {
        set boxes {}
        foreach shape [dict get $plan shapes] {
            if {[dict get $shape layer] eq "metal5" && [dict get $shape net] eq $net} {
                lappend boxes [dict get $shape box]
            }
        }
        set area 0.0
        foreach box $boxes {
            lassign $box x0 y0 x1 y1
            set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}]
        }
        for {set i 0} {$i < [llength $boxes]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $boxes]} {incr j} {
                lassign [lindex $boxes $i] ax0 ay0 ax1 ay1
                lassign [lindex $boxes $j] bx0 by0 bx1 by1
                set w [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                set h [expr {min($ay1, $by1) - max($ay0, $by0)}]
                if {$w > 0 && $h > 0} {
                    set area [expr {$area - $w * $h}]
                }
            }
        }
        dict set result $net $area
    }
    return $result
}

proc ::ortho::cf_layout::centroids {plan} {
    set sums {a {0.0 0.0 0.0} b {0.0 0.0 0.0}}
    foreach item [dict get $plan shapes] {
        if {[dict get $item layer] ne "mim" || [dict get $item role] ne "unit"} continue
        lassign [dict get $item box] x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        set cap [dict get $item cap]
        lassign [dict get $sums $cap] total sx sy
        dict set sums $cap [list [expr {$total + $area}] [expr {$sx + $area * ($x0 + $x1) / 2.0}] \
            [expr {$sy + $area * ($y0 + $y1) / 2.0}]]
    }
    set result {}
    foreach cap {a b} {
        lassign [dict get $sums $cap] total sx sy
        if {$total <= 0} {
            error "the plan has no unit of capacitor $cap"
        }
        dict set result $cap [list [expr {$sx / $total}] [expr {$sy / $total}]]
    }
    return $result
}

# Shorted strips as the schematic's instances, in the form of
# ortho::integrator::mim_instance. Magic extracts a MIM's w along x.
proc ::ortho::cf_layout::dummies {cf} {
    set result {}
    set index {a 0 b 0}
    foreach item [dict get [plan $cf] shapes] {
        if {[dict get $item layer] ne "mim" || [dict get $item role] ne "dummy"} continue
        set net [dict get $item net]
        set cap [string index $net end]
        dict incr index $cap
        lassign [dict get $item box] x0 y0 x1 y1
        lappend result [dict create kind cap name XCFD[string toupper $cap][dict get $index $cap] \
            model cap_cmim plus $net minus $net w [format %.3f [expr {$x1 - $x0}]] l [format %.3f [expr {$y1 - $y0}]]]
    }
    return $result
}
