# ortho-sizer passes the project root, the sizing file, the folder of the drawn
# cells and the output paths in the environment. Places, tracks, stacks and
# stripes come from ortho::tile_layout; the four cells are read as drawn.
lappend auto_path [file join $env(ORTHO_ROOT) lib]
package require ortho::sizer
package require ortho::rows
package require ortho::integrator
package require ortho::tile_layout
source [file join $env(ORTHO_ROOT) layout rows.tcl]

set design [ortho::sizer::read_sizing $env(ORTHO_SIZING)]
set plan [ortho::integrator::layout_plan integrator $design]
addpath $env(ORTHO_CELLS)

# Nets that benches probe inside the cells, labelled again in the tile
set probed {
    ota {fold_n fold_p tail drop_p drop_n vbt vbp vcn vcp}
    int_switches {trk_b run ron nand_mid ron_b rst_d rst_b nor_mid}
    sc_cmfb {top_p top_n gate_p gate_n}
}
set instances {ota XOTA int_switches XSW sc_cmfb XCMFB cf_array XCF}

# LINES OF THE CELLS
# Each spine line's lowest and highest point in its cell, found where the plan
# says the line lies; a line that is not there stops the tile.
set extents [dict create]
foreach cell {ota int_switches sc_cmfb} {
    load $cell -silent
    select top cell
    lassign [box values] cx0 cy0 cx1 cy1
    foreach net [concat [lmap drop [concat [dict get $plan drops] [dict get $plan rises]] {
            expr {[dict get $drop cell] eq $cell ? [dict get $drop port] : [continue]}}] [dict get $probed $cell]] {
        set x [dict get [dict get $plan lines] $cell $net]
        lassign [draw::paint_bbox m3 [expr {$x - 0.01}] $cy0 [expr {$x + 0.01}] $cy1] lx0 ly0 lx1 ly1
        dict set extents $cell $net [list $ly0 $ly1]
    }
}

# CELLS
load integrator -silent
foreach {cell place} [dict get $plan places] {
    lassign $place x y
    box values 0 0 0 0
    getcell $cell child 0 0 parent [draw::snap $x] [draw::snap $y]
    identify [string tolower [dict get $instances $cell]]
}

# RING AND CHANNEL
lassign [dict get $plan ring] rx0 ry0 rx1 ry1
draw::ring nmos $rx0 $ry0 $rx1 $ry1
set half_via [expr {$draw::via / 2.0}]
foreach track [dict get $plan tracks] {
    dict with track {
        draw::rect m2 $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
        if {$net eq "vss"} {
            foreach offset {-0.5 0.5} {
                draw::via_at via1 [expr {$rx0 + $draw::ring_w / 2.0}] [expr {$y + $offset}]
            }
        }
    }
}
set track_y [dict create]
foreach track [dict get $plan tracks] {
    dict set track_y [dict get $track net] [dict get $track y]
}

# DROPS AND RISES
# A drop runs from its track, or from the bottom edge for a clock, up into its line
foreach drop [dict get $plan drops] {
    dict with drop {
        lassign [dict get [dict get $plan places] $cell] ox oy
        lassign [dict get $extents $cell $port] low high
        set top [expr {$oy + $low + 0.5}]
        if {[dict exists $track_y $net]} {
            set bottom [expr {[dict get $track_y $net] - $half_via}]
            draw::via_at via2 $x [dict get $track_y $net]
        } else {
            set bottom [lindex [dict get $plan ring] 1]
        }
        draw::rect m3 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
    }
}
foreach rise [dict get $plan rises] {
    dict with rise {
        lassign [dict get [dict get $plan places] $cell] ox oy
        lassign [dict get $extents $cell $port] low high
        draw::rect m3 [expr {$x - $width / 2.0}] [expr {$oy + $high - 0.5}] [expr {$x + $width / 2.0}] \
            [lindex [dict get $plan ring] 3]
    }
}

# STACKS AND THE GUTTER
# Metals go first: painting one over a contact could take the contact's place.
set contacts {}
foreach stack [dict get $plan stacks] {
    foreach shape [ortho::tile_layout::stack_shapes $stack] {
        lassign $shape layer box
        if {[string match via* $layer]} {
            lappend contacts $shape
        } else {
            draw::rect $layer {*}$box
        }
    }
    if {[dict get $stack kind] eq "strap"} {
        set x [dict get $stack gutter]
        draw::rect m3 [expr {$x - $draw::line_w / 2.0}] [expr {[dict get $track_y [dict get $stack net]] - $half_via}] \
            [expr {$x + $draw::line_w / 2.0}] [expr {[dict get $stack y] - 4.45 + $draw::line_w / 2.0}]
        lappend contacts [list via2 [list [expr {$x - $half_via}] [expr {[dict get $track_y [dict get $stack net]] - $half_via}] \
            [expr {$x + $half_via}] [expr {[dict get $track_y [dict get $stack net]] + $half_via}]]]
    }
}

# SHIELD
foreach stripe [dict get $plan stripes] {
    draw::rect m4 {*}$stripe
}
foreach tie [dict get $plan ties] {
    dict with tie {
        if {$kind eq "track"} {
            draw::rect m3 [expr {$x - $half_via}] [expr {$y - 0.6}] [expr {$x + $half_via}] [expr {$y + 0.6}]
            lappend contacts [list via2 [list [expr {$x - $half_via}] [expr {$y - 0.45 - $half_via}] \
                [expr {$x + $half_via}] [expr {$y - 0.45 + $half_via}]]]
            lappend contacts [list via3 [list [expr {$x - $half_via}] [expr {$y + 0.45 - $half_via}] \
                [expr {$x + $half_via}] [expr {$y + 0.45 + $half_via}]]]
        } else {
            lappend contacts [list via3 [list [expr {$x - $half_via}] [expr {$y - $half_via}] \
                [expr {$x + $half_via}] [expr {$y + $half_via}]]]
        }
    }
}
foreach shape $contacts {
    lassign $shape layer box
    draw::rect $layer {*}$box
}

# LABELS
# Ports on their metal at the tile's edges, the tile's own inner nets on their
# tracks, and the probed nets of the cells at their lines' tops
foreach port [dict get $plan ports] {
    box values {*}[lmap value [dict get $port box] {draw::snap $value}]
    label [dict get $port net] c [dict get $port layer]
}
foreach track [dict get $plan tracks] {
    set net [dict get $track net]
    if {$net in {vg_p vg_n amp_p amp_n vcmfb}} {
        set x0 [expr {[dict get $track x0] + 2.0}]
        box values [draw::snap $x0] [draw::snap [expr {[dict get $track y] - 0.15}]] \
            [draw::snap [expr {$x0 + 1.0}]] [draw::snap [expr {[dict get $track y] + 0.15}]]
        label $net c m2
    }
}
foreach {cell nets} $probed {
    lassign [dict get [dict get $plan places] $cell] ox oy
    foreach net $nets {
        set x [expr {$ox + [dict get [dict get $plan lines] $cell $net]}]
        lassign [dict get $extents $cell $net] low high
        draw::rect m3 [expr {$x - 0.15}] [expr {$oy + $high - 0.6}] [expr {$x + 0.15}] [expr {$oy + $high}]
        box values [draw::snap [expr {$x - 0.15}]] [draw::snap [expr {$oy + $high - 0.6}]] \
            [draw::snap [expr {$x + 0.15}]] [draw::snap [expr {$oy + $high}]]
        label [string tolower [dict get $instances $cell]]_$net c m3
    }
}
draw::ports [lmap port $ortho::integrator::ports {lindex $port 0}] 0 0 [dict get $plan width] [dict get $plan height]

# WRITE
select top cell
cd $env(ORTHO_LAYOUT_DIR)
save integrator
gds write $env(ORTHO_GDS)
puts [format "integrator: %d stripes, %d ties, %d drops, %.2f x %.2f um, outline estimated %.1f um2" \
    [llength [dict get $plan stripes]] [llength [dict get $plan ties]] [llength [dict get $plan drops]] \
    [dict get $plan width] [dict get $plan height] [dict get $plan area]]
quit -noprompt
