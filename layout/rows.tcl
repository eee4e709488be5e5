# Drawing of rows, guard rings and the Metal3 spine for the Magic generators.
# Each strip reaches the Metal2 track of its net through Via1, each gate rises
# in Metal1 to a track above its row, and every track runs left over the ring
# to the spine, so nothing is drawn above Metal3.

namespace eval ::draw {
    # RULES AND PITCHES (um), shared with the area estimate (ortho::rows)
    foreach {name value} $ortho::rows::geometry {
        variable $name $value
    }

    variable cells {}            ;# {device l w nf} -> {cell geometry}
    variable lines {}            ;# net -> {x width ymin ymax}
    variable line_order {}
    variable connections {}      ;# net -> y values where the line is reached
    variable device_count 0
    variable finger_count 0
}

# Forget the spine of the last cell drawn
proc ::draw::reset {} {
    variable lines {}
    variable line_order {}
    variable connections {}
    variable device_count 0
    variable finger_count 0
}

# The probe cell that device_cell generates in is no part of any layout
proc ::draw::forget_probe {} {
    if {[lsearch -exact [cellname list allcells] ortho_probe] >= 0} {
        cellname delete ortho_probe
    }
}

proc ::draw::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ::draw::rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc ::draw::via_at {layer x y} {
    variable via
    set half [expr {$via / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::draw::paint_bbox {layers x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area $layers
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "no $layers found in the device cell"
    }
    return $found
}

# A kit device of nf fingers with separate gates, generated once for each size,
# and its measured geometry relative to its origin. Loads other cells, so
# it runs before the cell that places the devices is loaded.
proc ::draw::device_cell {device l w nf} {
    variable cells
    set key [list $device $l $w $nf]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    load ortho_probe -silent
    box values 0 0 0 0
    magic::gencell sg13g2::$device probe \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 conn_gates 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1
    set cell [instance list celldef probe]
    select cell probe
    delete
    load $cell -silent
    select top cell
    lassign [box values] cx0 cy0 cx1 cy1
    lassign [paint_bbox {hvpdiff hvndiff hvpdc hvndc hvpfet hvnfet} $cx0 $cy0 $cx1 $cy1] dx0 dy0 dx1 dy1
    lassign [paint_bbox m1 $dx0 $dy0 $dx1 $dy1] mx0 sy0 mx1 sy1
    lassign [paint_bbox m1 $dx0 $dy1 $dx1 $cy1] px0 py0 px1 pad_top
    set pitch [expr {($dx1 - $dx0 - [ortho::rows::kit diffusion_ends]) / $nf}]
    # the area estimate assumes the kit's geometry as measured once
    foreach {what drawn expected} [list \
            "strip pitch" $pitch [expr {$l + [ortho::rows::kit pitch_over_l]}] \
            "diffusion height" [expr {$dy1 - $dy0}] $w \
            "strip bottom" [expr {$sy0 - $dy0}] [ortho::rows::kit strip_inset] \
            "strip top" [expr {$dy1 - $sy1}] [ortho::rows::kit strip_inset] \
            "gate contact top" [expr {$pad_top - $dy1}] [ortho::rows::kit pad_over] \
            "cell bottom" [expr {$dy0 - $cy0}] [ortho::rows::kit below $device] \
            "cell top" [expr {$cy1 - $dy1}] [ortho::rows::kit above $device]] {
        if {abs($drawn - $expected) > 0.003} {
            error "the kit's $device of L $l um, W $w um has a $what of $drawn um, not the $expected um that ortho::rows assumes"
        }
    }
    set geometry [dict create cell $cell x0 $dx0 x1 $dx1 dy0 $dy0 dy1 $dy1 \
        sy0 $sy0 sy1 [expr {min($sy1, $dy1)}] pad_top $pad_top by0 $cy0 by1 $cy1 pitch $pitch]
    dict set cells $key $geometry
    return $geometry
}

# Nets in the order they first appear
proc ::draw::unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}

# Every device cell of a group's rows, generated ahead of placement
proc ::draw::prepare {families} {
    foreach family $families {
        foreach row [dict get $family rows] {
            foreach segment $row {
                device_cell [dict get $family device] [dict get $family l] [dict get $family w] [llength $segment]
            }
        }
    }
}

proc ::draw::reach {net y} {
    variable connections
    dict lappend connections $net $y
}

# One row of segments with its left diffusion edge at x_left and its lowest
# shape at y_base; draws it in the current cell and returns {right top}.
# Tracks are drawn later, from x_track_end leftwards to the spine.
proc ::draw::row {family segments x_left y_base} {
    variable track_pitch
    variable track_w
    variable strip_w
    variable gate_rise
    variable segment_gap
    variable device_count
    variable finger_count
    variable via
    set device [dict get $family device]
    set l [dict get $family l]
    set w [dict get $family w]

    set sd_nets {}
    set gate_nets {}
    foreach segment $segments {
        lappend sd_nets {*}[ortho::rows::strips $segment]
        lappend gate_nets {*}[ortho::rows::gates $segment]
    }
    set sd_nets [unique $sd_nets]
    set gate_nets [unique $gate_nets]

    # Relative to a device origin: the first tracks over the strips, from the
    # top, then below the diffusion
    set probe [device_cell $device $l $w [llength [lindex $segments 0]]]
    set sy0 [dict get $probe sy0]
    set sy1 [dict get $probe sy1]
    set sd_y [dict create]
    set index 0
    foreach net $sd_nets {
        dict set sd_y $net [expr {$sy1 - $via / 2.0 - $index * $track_pitch}]
        incr index
    }
    set lowest [expr {[dict get $sd_y [lindex $sd_nets end]] - $via / 2.0}]
    set gate_y [dict create]
    set index 0
    foreach net $gate_nets {
        dict set gate_y $net [expr {[dict get $probe pad_top] + $gate_rise + $index * $track_pitch}]
        incr index
    }
    set highest [expr {[dict get $gate_y [lindex $gate_nets end]] + $track_w / 2.0}]
    set bottom [expr {min($lowest, [dict get $probe by0])}]
    set top [expr {max($highest, [dict get $probe by1])}]
    set oy [expr {$y_base - $bottom}]

    set x $x_left
    set right $x_left
    foreach segment $segments {
        set nf [llength $segment]
        set geometry [device_cell $device $l $w $nf]
        set ox [expr {$x - [dict get $geometry x0]}]
        box values 0 0 0 0
        getcell [dict get $geometry cell] child 0 0 parent [snap $ox] [snap $oy]
        incr device_count
        incr finger_count $nf
        set pitch [dict get $geometry pitch]
        set first [expr {$ox + [dict get $geometry x0] + 0.15}]
        set strip_bottom [expr {$oy + [dict get $geometry sy0]}]
        foreach net [ortho::rows::strips $segment] index [lsearch -all [ortho::rows::strips $segment] *] {
            set sx [expr {$first + $index * $pitch}]
            set ty [expr {$oy + [dict get $sd_y $net]}]
            if {$ty - $via / 2.0 < $strip_bottom} {
                rect m1 [expr {$sx - $strip_w / 2}] [expr {$ty - $via / 2}] [expr {$sx + $strip_w / 2}] \
                    [expr {$strip_bottom + 0.1}]
            }
            via_at via1 $sx $ty
        }
        set pad_top [expr {$oy + [dict get $geometry pad_top]}]
        foreach net [ortho::rows::gates $segment] index [lsearch -all [ortho::rows::gates $segment] *] {
            set gx [expr {$first + ($index + 0.5) * $pitch}]
            set gy [expr {$oy + [dict get $gate_y $net]}]
            rect m1 [expr {$gx - $strip_w / 2}] [expr {$pad_top - 0.1}] [expr {$gx + $strip_w / 2}] $gy
            via_at via1 $gx $gy
        }
        set right [expr {$ox + [dict get $geometry x1]}]
        set x [expr {$right + $segment_gap}]
    }
    set tracks {}
    dict for {net y} $sd_y {
        lappend tracks [list $net [expr {$oy + $y}]]
    }
    dict for {net y} $gate_y {
        lappend tracks [list $net [expr {$oy + $y}]]
    }
    return [list $right [expr {$oy + $top}] $tracks]
}

# A group of families inside one guard ring, with the ring's outer lower left
# corner at (x0, y0). families: {device l w rows} each. kind: nmos (substrate
# ring, p+) or pmos (well ring, n+, NWell). The ring is tied to ring_net.
# Returns {x1 y1 tracks}: the ring's outer upper right and the {net y x_end}
# of each track to draw.
proc ::draw::group {families kind ring_net x0 y0} {
    variable ring_w
    variable ring_margin
    variable row_gap
    variable track_w
    set x_left [expr {$x0 + $ring_w + $ring_margin}]
    set y [expr {$y0 + $ring_w + $ring_margin}]
    set right $x_left
    set tracks {}
    foreach family $families {
        foreach segments [dict get $family rows] {
            lassign [row $family $segments $x_left $y] row_right row_top row_tracks
            foreach track $row_tracks {
                lappend tracks [list {*}$track $row_right]
            }
            set right [expr {max($right, $row_right)}]
            set y [expr {$row_top + $row_gap}]
        }
    }
    set y [expr {$y - $row_gap}]
    set x1 [expr {$right + $ring_margin + $ring_w}]
    set y1 [expr {$y + $ring_margin + $ring_w}]
    ring $kind $x0 $y0 $x1 $y1
    # tie: Metal2 from the ring's lower left corner to the spine
    set tie_y [expr {$y0 + $ring_w / 2.0}]
    via_at via1 [expr {$x0 + $ring_w / 2.0}] $tie_y
    lappend tracks [list $ring_net $tie_y [expr {$x0 + $ring_w / 2.0 + 0.15}]]
    return [list $x1 $y1 $tracks]
}

proc ::draw::ring {kind x0 y0 x1 y1} {
    variable ring_w
    variable ring_cont
    variable well_over
    if {$kind eq "pmos"} {
        set tap_diff hvnsd
        set tap_cont hvnsc
    } else {
        set tap_diff hvpsd
        set tap_cont hvpsc
    }
    set w $ring_w
    set inset [expr {($w - $ring_cont) / 2.0}]
    foreach side [list \
            [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
            [list $x0 [expr {$y1 - $w}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $w}] $y1] \
            [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        lassign $side sx0 sy0 sx1 sy1
        rect $tap_diff $sx0 $sy0 $sx1 $sy1
        rect $tap_cont [expr {$sx0 + $inset}] [expr {$sy0 + $inset}] \
            [expr {$sx1 - $inset}] [expr {$sy1 - $inset}]
        rect m1 $sx0 $sy0 $sx1 $sy1
    }
    if {$kind eq "pmos"} {
        rect nwell [expr {$x0 - $well_over}] [expr {$y0 - $well_over}] \
            [expr {$x1 + $well_over}] [expr {$y1 + $well_over}]
    }
}

# The spine's lines left to right from x0: nets {name width}; returns the x
# where the lines end
proc ::draw::spine {nets x0} {
    variable lines
    variable line_order
    variable line_gap
    set x $x0
    foreach item $nets {
        lassign $item net width
        dict set lines $net [list [expr {$x + $width / 2.0}] $width]
        lappend line_order $net
        set x [expr {$x + $width + $line_gap}]
    }
    return [expr {$x - $line_gap}]
}

proc ::draw::line_x {net} {
    variable lines
    if {![dict exists $lines $net]} {
        error "net $net has no line on the spine"
    }
    return [lindex [dict get $lines $net] 0]
}

# Metal2 tracks from their right ends to their nets' lines, with Via2 there
proc ::draw::tracks {tracks} {
    variable track_w
    variable via
    foreach track $tracks {
        lassign $track net y x_end
        set x [line_x $net]
        rect m2 [expr {$x - $via / 2.0}] [expr {$y - $track_w / 2.0}] $x_end [expr {$y + $track_w / 2.0}]
        via_at via2 $x $y
        reach $net $y
    }
}

# The spine's lines from the lowest to the highest point each one is reached,
# stretched to extra {net {ymin ymax}} where given, each labelled at its top
proc ::draw::lines {{extra {}} {unlabelled {}}} {
    variable lines
    variable line_order
    variable connections
    variable via
    foreach net $line_order {
        lassign [dict get $lines $net] x width
        set ys [expr {[dict exists $connections $net] ? [dict get $connections $net] : {}}]
        if {[dict exists $extra $net]} {
            lappend ys {*}[dict get $extra $net]
        }
        if {[llength $ys] == 0} {
            error "net $net is on the spine but nothing reaches it"
        }
        set ymin [expr {[tcl::mathfunc::min {*}$ys] - $via / 2.0 - 0.1}]
        set ymax [expr {[tcl::mathfunc::max {*}$ys] + $via / 2.0 + 0.1}]
        if {$ymax - $ymin < 1.0} {
            set ymax [expr {$ymin + 1.0}]
        }
        rect m3 [expr {$x - $width / 2.0}] $ymin [expr {$x + $width / 2.0}] $ymax
        box values [snap [expr {$x - $width / 2.0}]] [snap [expr {$ymax - 0.6}]] \
            [snap [expr {$x + $width / 2.0}]] [snap $ymax]
        if {$net ni $unlabelled} {
            label $net c m3
        }
        dict set lines $net [list $x $width $ymin $ymax]
    }
}

proc ::draw::ports {names x0 y0 x1 y1} {
    set index 1
    foreach net $names {
        select clear
        box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
        port $net make $index
        incr index
    }
}

# Writes the current cell and its device cells to the scratch folder and its
# GDS where ortho-sizer asked for them
proc ::draw::write {} {
    global env
    select top cell
    file mkdir $env(ORTHO_LAYOUT_DIR)
    cd $env(ORTHO_LAYOUT_DIR)
    forget_probe
    writeall force
    gds write $env(ORTHO_GDS)
}

# A group as draw::group draws it, but each row centred on the vertical axis
# at x_axis, so that a row that is its own mirror image stays one about the
# cell's axis. Returns {x0 x1 y1 tracks}: the ring's outer left, right and top
# and the {net y x_end} of each track to draw.
proc ::draw::centred_group {families kind ring_net x_axis y0} {
    variable ring_w
    variable ring_margin
    variable row_gap
    lassign [ortho::rows::group_size $families] width height
    set x0 [expr {$x_axis - $width / 2.0}]
    set y [expr {$y0 + $ring_w + $ring_margin}]
    set tracks {}
    foreach family $families {
        foreach segments [dict get $family rows] {
            lassign [ortho::rows::row_size [dict get $family device] [dict get $family l] [dict get $family w] \
                $segments] row_width
            lassign [row $family $segments [expr {$x_axis - $row_width / 2.0}] $y] row_right row_top row_tracks
            foreach track $row_tracks {
                lappend tracks [list {*}$track $row_right]
            }
            set y [expr {$row_top + $row_gap}]
        }
    }
    set y [expr {$y - $row_gap}]
    set x1 [expr {$x0 + $width}]
    set y1 [expr {$y + $ring_margin + $ring_w}]
    ring $kind $x0 $y0 $x1 $y1
    # tie: Metal2 from the ring's lower left corner to the spine
    set tie_y [expr {$y0 + $ring_w / 2.0}]
    via_at via1 [expr {$x0 + $ring_w / 2.0}] $tie_y
    lappend tracks [list $ring_net $tie_y [expr {$x0 + $ring_w / 2.0 + 0.15}]]
    return [list $x0 $x1 $y1 $tracks]
}

# A switch cell's spine and rings as its frame places them, in a new cell of
# that name; returns the tracks still to draw. Each ring must land where the
# frame put it, or the area estimate is wrong.
proc ::draw::planned_groups {cell plan frame} {
    reset
    load $cell -silent
    spine [ortho::switch_layout::spine_lines $plan] 0.0
    set tracks {}
    foreach group [dict get $plan groups] ring [dict get $frame rings] {
        lassign $ring x0 y0 x1 y1
        lassign [centred_group [dict get $group families] [dict get $group kind] [dict get $group ring] \
            [dict get $frame axis] $y0] drawn_x0 drawn_x1 drawn_y1 group_tracks
        if {abs($drawn_x1 - $x1) > 0.01 || abs($drawn_y1 - $y1) > 0.01} {
            error "the [dict get $group name] ring ends at ($drawn_x1, $drawn_y1), not at ($x1, $y1) as planned"
        }
        lappend tracks {*}$group_tracks
        puts "group [dict get $group name]: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
    }
    return $tracks
}
