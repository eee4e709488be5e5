# ortho-sizer passes the project root, the sizing file and the output paths in
# the environment. The rows, rings, capacitors and places come from
# ortho::switch_layout.
lappend auto_path [file join $env(ORTHO_ROOT) lib]
package require ortho::sizer
package require ortho::rows
package require ortho::integrator
package require ortho::switch_layout
source [file join $env(ORTHO_ROOT) layout rows.tcl]

# The kit's cap_cmim of one size, generated once in the probe cell and checked
# against the plate geometry that ortho::switch_layout assumes. guard stays 0:
# with guard 1 the kit's generator draws a cap_rfcmim.
proc capacitor_cell {w l} {
    load ortho_probe -silent
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim capacitor w $w l $l nx 1 ny 1 m 1
    set cell [instance list celldef capacitor]
    select cell capacitor
    delete
    load $cell -silent
    select top cell
    lassign [box values] x0 y0 x1 y1
    set over [ortho::switch_layout::plate plate_over]
    foreach {layer expected} [list \
            mimcap [list [expr {-$w / 2.0}] [expr {-$l / 2.0}] [expr {$w / 2.0}] [expr {$l / 2.0}]] \
            m5 [list [expr {-$w / 2.0 - $over}] [expr {-$l / 2.0 - $over}] [expr {$w / 2.0 + $over}] [expr {$l / 2.0 + $over}]]] {
        set drawn [draw::paint_bbox $layer $x0 $y0 $x1 $y1]
        foreach value $drawn reference $expected {
            if {abs($value - $reference) > 0.003} {
                error "the kit's cap_cmim of $w x $l um has its $layer at {$drawn}, not at {$expected}"
            }
        }
    }
    return $cell
}

set plan [ortho::integrator::layout_plan sc_cmfb [ortho::sizer::read_sizing $env(ORTHO_SIZING)]]
set frame [ortho::switch_layout::frame $plan]
lassign [ortho::switch_layout::estimate $plan] estimated

# DEVICE CELLS
foreach group [dict get $plan groups] {
    draw::prepare [dict get $group families]
}
set cap_cells [dict create]
foreach cap [dict get $frame capacitors] {
    set size [list [dict get $cap w] [dict get $cap l]]
    if {![dict exists $cap_cells $size]} {
        dict set cap_cells $size [capacitor_cell {*}$size]
    }
}

# SPINE AND GROUPS
set tracks [draw::planned_groups sc_cmfb $plan $frame]

# CAPACITORS
# Plates and their drops are placed as the frame says, the N side's the mirror
# image of the P side's. Only the Via3 and Via4 pads touch Metal4, which the
# tile keeps for its shield. Metals go first: painting one over a contact
# could take the contact's place.
set track_y [dict create]
foreach track [dict get $frame tracks] {
    lassign $track net y
    dict set track_y $net $y
    lappend tracks [list $net $y [dict get $frame track_end]]
}
set stacks {}
foreach cap [dict get $frame capacitors] {
    dict with cap {
        box values 0 0 0 0
        getcell [dict get $cap_cells [list $w $l]] child 0 0 parent [draw::snap $x] [draw::snap [expr {$y + $l / 2.0}]]
        set half [expr {[ortho::switch_layout::plate tab_w] / 2.0}]
        set top_half [expr {[ortho::switch_layout::plate top_tab_w] / 2.0}]
        set pad_half [expr {[ortho::switch_layout::plate pad_w] / 2.0}]
        draw::rect m5 [expr {$bottom_x - $half}] [expr {$y - [ortho::switch_layout::plate island_low]}] \
            [expr {$bottom_x + $half}] [expr {$y - [ortho::switch_layout::plate plate_over] / 2.0}]
        draw::rect m6 [expr {$top_x - $top_half}] [expr {$y - [ortho::switch_layout::plate top_tab_low]}] \
            [expr {$top_x + $top_half}] [expr {$y + [ortho::switch_layout::plate top_tab_in]}]
        draw::rect m5 [expr {$top_x - $half}] [expr {$y - [ortho::switch_layout::plate island_low]}] \
            [expr {$top_x + $half}] [expr {$y - [ortho::switch_layout::plate island_top]}]
        foreach drop_x [list $bottom_x $top_x] net [list $minus $plus] {
            draw::rect m4 [expr {$drop_x - $pad_half}] [expr {$y - [ortho::switch_layout::plate pad_low]}] \
                [expr {$drop_x + $pad_half}] [expr {$y - [ortho::switch_layout::plate pad_top]}]
            set low [expr {[dict get $track_y $net] - $draw::via / 2.0}]
            draw::rect m3 [expr {$drop_x - $draw::line_w / 2.0}] $low [expr {$drop_x + $draw::line_w / 2.0}] \
                [expr {$y - [ortho::switch_layout::plate via3_y] + $draw::via / 2.0}]
            lappend stacks [list $drop_x $y [dict get $track_y $net]]
        }
        lappend stacks [list $top_x $y topvia]
    }
}
draw::tracks $tracks
set topvia_half [expr {[ortho::switch_layout::plate topvia] / 2.0}]
foreach stack $stacks {
    lassign $stack drop_x y reach
    if {$reach eq "topvia"} {
        set via_y [expr {$y - [ortho::switch_layout::plate topvia_y]}]
        draw::rect via5 [expr {$drop_x - $topvia_half}] [expr {$via_y - $topvia_half}] \
            [expr {$drop_x + $topvia_half}] [expr {$via_y + $topvia_half}]
        continue
    }
    draw::via_at via4 $drop_x [expr {$y - [ortho::switch_layout::plate via4_y]}]
    draw::via_at via3 $drop_x [expr {$y - [ortho::switch_layout::plate via3_y]}]
    draw::via_at via2 $drop_x $reach
}
draw::lines
lassign [dict get $frame outline] left bottom right top
draw::ports [dict get $plan ports] $left $bottom $right $top

# WRITE
draw::write
puts "sc_cmfb: $draw::finger_count fingers in $draw::device_count segments, [llength [ortho::switch_layout::dummies $plan]] of them dummies, [llength [dict get $plan capacitors]] cap_cmim of [join [lsort -unique [lmap cap [dict get $plan capacitors] {format %sx%s [dict get $cap w] [dict get $cap l]}]] {, }] um, [format %.2f [expr {$right - $left}]] x [format %.2f [expr {$top - $bottom}]] um, outline estimated [format %.1f $estimated] um2"
quit -noprompt
