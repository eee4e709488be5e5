package provide ortho::tile_layout 1.0
package require ortho::rows
package require ortho::cf_layout

# Floorplan of the integrator tile: the OTA at the left, the SC-CMFB over the
# switches at the right, a channel of Metal2 tracks under all three, and the Cf
# array in MIM over the lot with a striped Metal4 shield on vss below it. The
# SC-CMFB capacitors rise past the array's top edge, since MIM is one layer.
# Every cell's spine line that leaves the cell drops in Metal3 to its track,
# the clock inputs run straight to the tile's bottom or top edge, and one
# substrate ring closes the tile. The generator layout/integrator.tcl draws
# what this returns and the sizer takes the tile's area from it.
namespace eval ::ortho::tile_layout {
    namespace export plan estimate check_shield gaps

    # DRAWING RULES (um)
    variable geometry {
        ring_gap      1.40
        strap_w       2.00
        strap_gap     0.60
        cell_gap      1.00
        stack_offset  1.50
        stack_reach   0.60
        ota_inset     0.50
        gutter_gap    0.40
        plate_gap     1.80
        vg_rise       5.30
        vg_step       6.00
        topmetal2_gap 2.00
        label_h       1.00
        tie_drop      0.60
    }

    # SHIELD (um): Metal4 wider than 30 um needs slits (SG13G2 Layout Rules,
    # Slt.c), and 0.6 um is the space of two wide Metal4 lines (M4.f)
    variable stripe_most 30.0
    variable gap_least 0.6
    variable gap_reach 2.0       ;# stripes further apart than this face no common gap

    # Nets that switch with the phases, inside the cells and at the tile
    variable clocks {rst trk cm1 cm2}
    # Track order in the channel from the bottom, after vss and vdd
    variable signals {out_p out_n vg_p vg_n amp_p amp_n vcmfb ibias vocm in_p in_n vrst_p vrst_n}
}

proc ::ortho::tile_layout::rule {name} {
    variable geometry
    return [dict get $geometry $name]
}

# Centre x of every line of a spine {net width} laid from x = 0, as draw::spine lays them
proc ::ortho::tile_layout::line_places {lines} {
    set places [dict create]
    set x 0.0
    foreach item $lines {
        lassign $item net width
        dict set places $net [list [expr {$x + $width / 2.0}] $width]
        set x [expr {$x + $width + [ortho::rows::rule line_gap]}]
    }
    return $places
}

# Right edge of the spine lines of a cell's nets that leave it
proc ::ortho::tile_layout::spine_right {cell nets} {
    set right 0.0
    dict for {net place} [line_places [dict get $cell lines]] {
        if {$net in $nets} {
            lassign $place x width
            set right [expr {max($right, $x + $width / 2.0)}]
        }
    }
    return $right
}

# Left edge of the first spine line of a cell that carries a clock
proc ::ortho::tile_layout::clock_left {cell} {
    variable clocks
    set left ""
    dict for {net place} [line_places [dict get $cell lines]] {
        if {[dict exists [dict get $cell pins] $net] && [dict get $cell pins $net] in $clocks} {
            lassign $place x width
            set edge [expr {$x - $width / 2.0}]
            if {$left eq "" || $edge < $left} {
                set left $edge
            }
        }
    }
    if {$left eq ""} {
        error "the cell has no clock line on its spine"
    }
    return $left
}

# The tile from its cells. cells: name -> {width height bottom lines pins}, the
# outline of the cell as drawn with its origin, its spine {net width} and which
# tile net each port takes; sc_cmfb adds caps_low (its capacitors' lowest
# metal above the origin) and plates_low (their lowest Metal5), and cf_array
# is {plan pins} with the array's plan.
proc ::ortho::tile_layout::plan {cells} {
    variable signals
    variable clocks
    variable stripe_most
    variable gap_least
    foreach name {ota int_switches sc_cmfb cf_array} {
        if {![dict exists $cells $name]} {
            error "the tile needs the cell $name"
        }
    }
    set ota [dict get $cells ota]
    set switches [dict get $cells int_switches]
    set cmfb [dict get $cells sc_cmfb]
    set array [dict get $cells cf_array plan]
    set array_pins [dict get $cells cf_array pins]
    set oxide [ortho::rows::kit oxide_over]
    set ring_w [ortho::rows::rule ring_w]
    set pitch [ortho::rows::rule track_pitch]
    set track_w [ortho::rows::rule track_w]
    set line_w [ortho::rows::rule line_w]
    set line_gap [ortho::rows::rule line_gap]
    set array_w [dict get $array width]
    set array_h [dict get $array height]

    # X PLACES
    set inner [expr {$oxide + $ring_w + [rule ring_gap]}]
    set out_p_x [expr {$inner + [rule stack_reach]}]
    set array_x [expr {$out_p_x + [rule stack_offset]}]
    set ota_x [expr {$array_x + [rule ota_inset]}]
    set ota_right [expr {$ota_x + [dict get $ota width]}]
    set gutter [dict create \
        vg_p [expr {$ota_right + [rule gutter_gap] + $line_w / 2.0}] \
        vg_n [expr {$ota_right + [rule gutter_gap] + $line_w * 1.5 + $line_gap}]]
    set cmfb_x [expr {[dict get $gutter vg_n] + $line_w / 2.0 + $line_gap}]
    set cmfb_drops [lmap net [dict keys [dict get $cmfb pins]] {
        expr {[dict get $cmfb pins $net] in $clocks ? [continue] : $net}
    }]
    set switches_x [expr {$cmfb_x + [spine_right $cmfb $cmfb_drops] + $line_gap}]
    set out_n_x [expr {$array_x + $array_w + [rule stack_offset]}]
    set right_inner [expr {max($out_n_x + [rule stack_reach],
        $switches_x + [dict get $switches width], $cmfb_x + [dict get $cmfb width])}]
    set width [expr {$right_inner + [rule ring_gap] + $ring_w + $oxide}]

    # CHANNEL
    set tracks {}
    set y $inner
    foreach net {vss vdd} {
        lappend tracks [dict create net $net y [expr {$y + [rule strap_w] / 2.0}] width [rule strap_w]]
        set y [expr {$y + [rule strap_w] + [rule strap_gap]}]
    }
    set y [expr {$y - [rule strap_gap] + $pitch - $track_w / 2.0}]
    foreach net $signals {
        lappend tracks [dict create net $net y $y width $track_w]
        set y [expr {$y + $pitch}]
    }
    set channel_top [expr {$y - $pitch + $track_w / 2.0}]
    set cells_y [expr {$channel_top + [rule cell_gap] - [dict get $ota bottom]}]
    set array_y $inner

    # CELLS
    set ota_y $cells_y
    set switches_y [expr {$channel_top + [rule cell_gap] - [dict get $switches bottom]}]
    set array_top [expr {$array_y + $array_h}]
    set cmfb_y [expr {$array_top + [rule plate_gap] - [dict get $cmfb plates_low]}]
    set switches_top [expr {$switches_y + [dict get $switches height] + [dict get $switches bottom]}]
    set cmfb_bottom [expr {$cmfb_y + [dict get $cmfb bottom]}]
    if {$cmfb_bottom < $switches_top + 2 * $gap_least + [rule tie_drop] + 0.5} {
        error [format "the SC-CMFB's bottom (%.2f um) sits on the switches' top (%.2f um): no room for the shield's cut" \
            $cmfb_bottom $switches_top] {} {ORTHO TILE}
    }
    set places [dict create \
        ota [list $ota_x $ota_y] int_switches [list $switches_x $switches_y] \
        sc_cmfb [list $cmfb_x $cmfb_y] cf_array [list $array_x $array_y]]

    # DROPS
    # Each line that leaves a cell, from its track up to the line
    set drops {}
    set rises {}
    set lines [dict create]
    foreach {name x0 y0} [list ota $ota_x $ota_y int_switches $switches_x $switches_y sc_cmfb $cmfb_x $cmfb_y] {
        set cell [dict get $cells $name]
        set places_of [line_places [dict get $cell lines]]
        dict set lines $name [dict map {net place} $places_of {lindex $place 0}]
        dict for {port net} [dict get $cell pins] {
            lassign [dict get $places_of $port] x line_width
            set item [dict create net $net cell $name port $port x [expr {$x0 + $x}] width $line_width]
            if {$net in {cm1 cm2}} {
                lappend rises $item
            } else {
                lappend drops $item
            }
        }
    }
    set track_y [dict create]
    foreach track $tracks {
        dict set track_y [dict get $track net] [dict get $track y]
    }

    # STACKS
    # The bottom plates leave through their side strips' Metal5. The top plates
    # leave up their TopMetal2 straps past the array's top edge, each turning
    # in TopMetal2 to a stack over its gutter line between the OTA and the
    # SC-CMFB. The strap that turns lower must not pass the other strap's
    # column on its way, which rises past it to the upper turn.
    set stacks [list \
        [dict create net [dict get $array_pins bottom_a] kind side x $out_p_x y [dict get $track_y [dict get $array_pins bottom_a]] \
            edge $array_x] \
        [dict create net [dict get $array_pins bottom_b] kind side x $out_n_x y [dict get $track_y [dict get $array_pins bottom_b]] \
            edge [expr {$array_x + $array_w}]]]
    set turns [dict create]
    foreach cap {a b} {
        lassign [dict get $array straps $cap] sx0 sy0 sx1 sy1
        set net [dict get $array_pins top_$cap]
        dict set turns $cap [dict create net $net x [expr {$array_x + ($sx0 + $sx1) / 2.0}] \
            strap [list [expr {$array_x + $sx0}] $array_top [expr {$array_x + $sx1}]] gutter [dict get $gutter $net]]
    }
    set order {}
    foreach {lower upper} {a b b a} {
        lassign [dict get $turns $lower strap] lx0 ly0 lx1
        set gutter_x [dict get $turns $lower gutter]
        set from [expr {min($lx0, $gutter_x - 1.0)}]
        set to [expr {max($lx1, $gutter_x + 1.0)}]
        lassign [dict get $turns $upper strap] ux0 uy0 ux1
        if {$ux1 + [rule topmetal2_gap] <= $from || $ux0 - [rule topmetal2_gap] >= $to} {
            set order [list $lower $upper]
            break
        }
    }
    if {$order eq ""} {
        error "each top plate's turn to its gutter line passes the other strap's column, so the two cross" {} {ORTHO TILE}
    }
    set vg_low [expr {$array_top + [rule vg_rise]}]
    set vg_high [expr {$vg_low + [rule vg_step]}]
    foreach cap $order y [list $vg_low $vg_high] {
        lappend stacks [dict merge [dict get $turns $cap] [dict create kind strap y $y]]
    }

    # HEIGHT
    set top_inner [expr {max($ota_y + [dict get $ota height] + [dict get $ota bottom],
        $cmfb_y + [dict get $cmfb height] + [dict get $cmfb bottom], $vg_high + 1.0)}]
    set height [expr {$top_inner + [rule ring_gap] + $ring_w + $oxide}]

    # SHIELD
    # Left of the SC-CMFB the OTA has no clock, so equal stripes fill the full
    # height. Right of it, stripes stand over the channel and the switches,
    # cut left of the switches' first clock line and past their right edge,
    # and one stripe lies over the SC-CMFB above a cut in the space between.
    set region [list $array_x $array_y [expr {$array_x + $array_w}] $array_top]
    set split [expr {$cmfb_x - $gap_least}]
    set count [expr {int(ceil(($split - $array_x + $gap_least) / ($stripe_most + $gap_least)))}]
    set stripe_w [expr {($split - $array_x - ($count - 1) * $gap_least) / $count}]
    set stripes {}
    for {set index 0} {$index < $count} {incr index} {
        set x0 [expr {$array_x + $index * ($stripe_w + $gap_least)}]
        lappend stripes [list $x0 $array_y [expr {$x0 + $stripe_w}] $array_top]
    }
    set cut_y [expr {$cmfb_bottom - [rule tie_drop] - 0.5 - 2 * $gap_least}]
    set clock_x [expr {$switches_x + [clock_left $switches]}]
    set first_cut [expr {$clock_x - $gap_least - $gap_least}]
    set second_cut [expr {$switches_x + [dict get $switches width] + 0.1}]
    set right_x [expr {$array_x + $array_w}]
    lappend stripes \
        [list $cmfb_x $array_y $first_cut $cut_y] \
        [list [expr {$first_cut + $gap_least}] $array_y $second_cut $cut_y] \
        [list [expr {$second_cut + $gap_least}] $array_y $right_x $cut_y] \
        [list $cmfb_x [expr {$cut_y + $gap_least}] $right_x $array_top]

    # Each stripe ties to vss: the lower ones through a stack on the vss
    # track, the one over the SC-CMFB onto its vss drop below the cell
    set vss_y [dict get $track_y vss]
    set busy {}
    foreach drop $drops {
        if {[dict get $drop net] eq "vss"} {
            lappend busy [dict get $drop x]
        }
    }
    foreach drop $drops {
        if {[dict get $drop net] in $clocks} {
            lappend busy [dict get $drop x]
        }
    }
    set ties {}
    foreach stripe [lrange $stripes 0 end-1] {
        lassign $stripe x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        while {[lsearch -exact [lmap other $busy {expr {abs($other - $x) < 1.5}}] 1] >= 0} {
            set x [expr {$x + 0.5}]
        }
        if {$x > $x1 - 0.5} {
            error [format "no place on the vss track for the tie of the stripe at x %.2f to %.2f um" $x0 $x1] {} {ORTHO TILE}
        }
        lappend ties [dict create kind track x $x y $vss_y]
    }
    set cmfb_vss_x ""
    foreach drop $drops {
        if {[dict get $drop cell] eq "sc_cmfb" && [dict get $drop net] eq "vss"} {
            set cmfb_vss_x [dict get $drop x]
        }
    }
    if {$cmfb_vss_x eq ""} {
        error "the SC-CMFB has no vss line to tie the shield's upper stripe to"
    }
    lappend ties [dict create kind drop x $cmfb_vss_x y [expr {$cmfb_bottom - [rule tie_drop]}]]

    # CLOCK ROUTES
    # Everything right of the switches' first clock line, the whole lower part
    # of the SC-CMFB, and the clock lines to the tile's edges
    set clock_routes [list \
        [list $clock_x [expr {$switches_y + [dict get $switches bottom]}] \
            [expr {$switches_x + [dict get $switches width]}] $switches_top] \
        [list [expr {$cmfb_x + [clock_left $cmfb]}] $cmfb_bottom [expr {$cmfb_x + [dict get $cmfb width]}] \
            [expr {$cmfb_y + [dict get $cmfb caps_low]}]]]
    foreach drop $drops {
        if {[dict get $drop net] in $clocks} {
            set half [expr {[dict get $drop width] / 2.0}]
            lappend clock_routes [list [expr {[dict get $drop x] - $half}] 0.0 [expr {[dict get $drop x] + $half}] $cells_y]
        }
    }
    foreach rise $rises {
        set half [expr {[dict get $rise width] / 2.0}]
        lappend clock_routes [list [expr {[dict get $rise x] - $half}] $cmfb_y [expr {[dict get $rise x] + $half}] $height]
    }

    # TRACK ENDS AND PORTS
    # Tracks run from the tile's left edge to their last drop; clock ports sit
    # on their lines at the bottom (rst, trk) or top (cm1, cm2) edge.
    set reach [dict create]
    foreach drop $drops {
        set net [dict get $drop net]
        if {$net in $clocks} continue
        dict set reach $net [expr {max([expr {[dict exists $reach $net] ? [dict get $reach $net] : 0.0}], [dict get $drop x])}]
    }
    foreach stack $stacks {
        set net [dict get $stack net]
        set x [expr {[dict get $stack kind] eq "side" ? [dict get $stack x] : [dict get $stack gutter]}]
        dict set reach $net [expr {max([dict get $reach $net], $x)}]
    }
    set drawn {}
    foreach track $tracks {
        set net [dict get $track net]
        if {![dict exists $reach $net]} {
            error "nothing reaches the $net track"
        }
        dict set track x0 $oxide
        if {$net in {vss vdd}} {
            dict set track x1 $right_inner
        } else {
            dict set track x1 [expr {[dict get $reach $net] + 0.5}]
        }
        lappend drawn $track
    }
    set ports {}
    foreach track $drawn {
        set net [dict get $track net]
        if {$net ni {vg_p vg_n amp_p amp_n vcmfb}} {
            set half [expr {[dict get $track width] / 2.0}]
            lappend ports [dict create net $net layer m2 box [list $oxide [expr {[dict get $track y] - $half}] \
                [expr {$oxide + [rule label_h]}] [expr {[dict get $track y] + $half}]]]
        }
    }
    foreach drop $drops {
        if {[dict get $drop net] in $clocks} {
            set half [expr {[dict get $drop width] / 2.0}]
            lappend ports [dict create net [dict get $drop net] layer m3 box [list [expr {[dict get $drop x] - $half}] \
                $oxide [expr {[dict get $drop x] + $half}] [expr {$oxide + [rule label_h]}]]]
        }
    }
    foreach rise $rises {
        set half [expr {[dict get $rise width] / 2.0}]
        lappend ports [dict create net [dict get $rise net] layer m3 box [list [expr {[dict get $rise x] - $half}] \
            [expr {$height - $oxide - [rule label_h]}] [expr {[dict get $rise x] + $half}] [expr {$height - $oxide}]]]
    }

    # Bottom plates of each output in the tile, for the shield's capacitance
    set plates [dict create]
    foreach shape [dict get $array shapes] {
        if {[dict get $shape layer] ne "metal5"} continue
        lassign [dict get $shape box] x0 y0 x1 y1
        dict lappend plates [dict get $array_pins [dict get $shape net]] \
            [list [expr {$array_x + $x0}] [expr {$array_y + $y0}] [expr {$array_x + $x1}] [expr {$array_y + $y1}]]
    }

    return [dict create width $width height $height area [expr {$width * $height}] \
        ring [list $oxide $oxide [expr {$width - $oxide}] [expr {$height - $oxide}]] \
        places $places lines $lines tracks $drawn drops $drops rises $rises stacks $stacks gutter $gutter \
        region $region stripes $stripes ties $ties clock_routes $clock_routes ports $ports plates $plates]
}

# Area (um2) of the tile's outline and its sides: {area width height}
proc ::ortho::tile_layout::estimate {plan} {
    return [list [dict get $plan area] [dict get $plan width] [dict get $plan height]]
}

# The gaps between facing stripes, each {x0 y0 x1 y1}, or an error where two
# stripes touch or overlap
proc ::ortho::tile_layout::gaps {stripes} {
    variable gap_reach
    set result {}
    set count [llength $stripes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stripes $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stripes $j] bx0 by0 bx1 by1
            set x_lap [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set y_lap [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$x_lap >= 0 && $y_lap >= 0} {
                error [format "stripes %d and %d touch or overlap" [expr {$i + 1}] [expr {$j + 1}]]
            }
            if {$x_lap > 0 && -$y_lap <= $gap_reach} {
                set low [expr {$ay1 < $by0 ? $ay1 : $by1}]
                lappend result [list [expr {max($ax0, $bx0)}] $low [expr {min($ax1, $bx1)}] [expr {$low - $y_lap}]]
            } elseif {$y_lap > 0 && -$x_lap <= $gap_reach} {
                set low [expr {$ax1 < $bx0 ? $ax1 : $bx1}]
                lappend result [list $low [expr {max($ay0, $by0)}] [expr {$low - $x_lap}] [expr {min($ay1, $by1)}]]
            }
        }
    }
    return $result
}

# Faults of a stripe plan: a stripe wider than 30 um both ways, a gap under
# 0.6 um, a clock route under a gap, a stripe outside the region. Returns the
# messages, none for a sound plan.
proc ::ortho::tile_layout::check_shield {stripes clock_routes region} {
    variable stripe_most
    variable gap_least
    if {[llength $stripes] == 0} {
        return [list "the shield has no stripe"]
    }
    set faults {}
    lassign $region rx0 ry0 rx1 ry1
    set index 0
    foreach stripe $stripes {
        incr index
        if {[llength $stripe] != 4 || [lsearch -not -regexp $stripe {^-?[0-9.]+(e-?[0-9]+)?$}] >= 0} {
            lappend faults "stripe $index is not {x0 y0 x1 y1}: $stripe"
            continue
        }
        lassign $stripe x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            lappend faults "stripe $index is empty: $stripe"
            continue
        }
        set narrow [expr {min($x1 - $x0, $y1 - $y0)}]
        if {$narrow > $stripe_most + 1e-6} {
            lappend faults [format "stripe %d is %.3f um wide, over the %.0f um that needs slits" $index $narrow $stripe_most]
        }
        if {$x0 < $rx0 - 1e-6 || $y0 < $ry0 - 1e-6 || $x1 > $rx1 + 1e-6 || $y1 > $ry1 + 1e-6} {
            lappend faults "stripe $index leaves the region under the array"
        }
    }
    if {[llength $faults]} {
        return $faults
    }
    if {[catch {gaps $stripes} found]} {
        return [list $found]
    }
    foreach gap $found {
        lassign $gap x0 y0 x1 y1
        set narrow [expr {min($x1 - $x0, $y1 - $y0)}]
        if {$narrow < $gap_least - 1e-6} {
            lappend faults [format "gap at (%.2f, %.2f) is %.3f um, under the %.1f um of wide Metal4" $x0 $y0 $narrow $gap_least]
        }
        foreach route $clock_routes {
            lassign $route cx0 cy0 cx1 cy1
            if {min($x1, $cx1) - max($x0, $cx0) > 1e-6 && min($y1, $cy1) - max($y0, $cy0) > 1e-6} {
                lappend faults [format "clock route {%.2f %.2f %.2f %.2f} under the gap at (%.2f, %.2f)" \
                    $cx0 $cy0 $cx1 $cy1 $x0 $y0]
            }
        }
    }
    return $faults
}

# Shapes {layer box} of a stack as the generator paints them. A side stack
# rises from its track through Via2, Via3 and Via4 to a Metal5 tab that joins
# the array's side strip; a strap stack turns from the TopMetal2 strap to its
# gutter line and drops there through TopVia2, TopMetal1, TopVia1, Metal5, Via4,
# Metal4 and Via3 onto the line's top. The vias sit apart so that none stacks
# on another.
proc ::ortho::tile_layout::stack_shapes {stack} {
    set half [expr {[ortho::rows::rule via] / 2.0}]
    set line [expr {[ortho::rows::rule line_w] / 2.0}]
    set x [dict get $stack x]
    set y [dict get $stack y]
    set shapes {}
    set via [list apply {{layer x y half} {list $layer [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]}}]
    if {[dict get $stack kind] eq "side"} {
        set edge [dict get $stack edge]
        set inward [expr {$edge > $x ? 1 : -1}]
        lappend shapes \
            [list m3 [list [expr {$x - $line}] [expr {$y - $half}] [expr {$x + $line}] [expr {$y + 0.95}]]] \
            [list m4 [list [expr {$x - 0.25}] [expr {$y + 0.55}] [expr {$x + 0.25}] [expr {$y + 1.85}]]] \
            [list m5 [list [expr {min($x - 0.55, $edge + 0.3 * $inward)}] [expr {$y + 1.05}] \
                [expr {max($x + 0.55, $edge + 0.3 * $inward)}] [expr {$y + 2.15}]]] \
            [{*}$via via2 $x $y $half] [{*}$via via3 $x [expr {$y + 0.8}] $half] [{*}$via via4 $x [expr {$y + 1.6}] $half]
        return $shapes
    }
    lassign [dict get $stack strap] sx0 sy0 sx1
    set x [dict get $stack gutter]
    set top [expr {0.62 / 2.0}]
    lappend shapes \
        [list m7 [list $sx0 $sy0 $sx1 [expr {$y + 1.0}]]] \
        [list m7 [list [expr {min($sx0, $x - 1.0)}] [expr {$y - 1.0}] [expr {max($sx1, $x + 1.0)}] [expr {$y + 1.0}]]] \
        [list m6 [list [expr {$x - 1.0}] [expr {$y - 3.2}] [expr {$x + 1.0}] [expr {$y + 1.0}]]] \
        [list m5 [list [expr {$x - 0.55}] [expr {$y - 4.2}] [expr {$x + 0.55}] [expr {$y - 1.9}]]] \
        [list m4 [list [expr {$x - 0.25}] [expr {$y - 4.7}] [expr {$x + 0.25}] [expr {$y - 3.45}]]] \
        [list via6 [list [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]]] \
        [{*}$via via5 $x [expr {$y - 2.4}] $top] [{*}$via via4 $x [expr {$y - 3.75}] $half] \
        [{*}$via via3 $x [expr {$y - 4.45}] $half]
    return $shapes
}

# The stripe that covers the least of an output's plates, as a share of all the
# shield covers of them: {net stripe share}. Plate boxes of one net that
# overlap are counted twice, which changes a share by well under 1 %.
proc ::ortho::tile_layout::least_share {plan} {
    set least {}
    dict for {net boxes} [dict get $plan plates] {
        set covers {}
        foreach stripe [dict get $plan stripes] {
            lassign $stripe sx0 sy0 sx1 sy1
            set cover 0.0
            foreach box $boxes {
                lassign $box x0 y0 x1 y1
                set w [expr {min($x1, $sx1) - max($x0, $sx0)}]
                set h [expr {min($y1, $sy1) - max($y0, $sy0)}]
                if {$w > 0 && $h > 0} {
                    set cover [expr {$cover + $w * $h}]
                }
            }
            lappend covers $cover
        }
        set total [tcl::mathfunc::max 1e-12 [expr [join $covers +]]]
        foreach cover $covers index [lsearch -all $covers *] {
            set share [expr {$cover / $total}]
            if {$cover > 0 && ($least eq "" || $share < [dict get $least share])} {
                set least [dict create net $net stripe [expr {$index + 1}] share $share]
            }
        }
    }
    return $least
}
