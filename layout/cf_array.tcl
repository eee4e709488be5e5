# ortho-sizer passes the project root, the sizing file and the output paths in
# the environment. The shapes and their places come from ortho::cf_layout.
lappend auto_path [file join $env(ORTHO_ROOT) lib]
package require ortho::params
package require ortho::sizer
package require ortho::rows
package require ortho::cf_layout
package require ortho::integrator
source [file join $env(ORTHO_ROOT) layout rows.tcl]

set plan [ortho::integrator::layout_plan cf_array [ortho::sizer::read_sizing $env(ORTHO_SIZING)]]

# Contacts go last: painting a metal over them could take their place.
set layers {
    metal5    metal5
    mim       mimcap
    topmetal1 metal6
    topmetal2 metal7
    vmim      mimcc
    topvia1   via5
    topvia2   via6
}

# SHAPES
load cf_array -silent
set strips 0
foreach {layer type} $layers {
    foreach shape [dict get $plan shapes] {
        if {[dict get $shape layer] ne $layer} continue
        draw::rect $type {*}[dict get $shape box]
        if {$layer eq "mim" && [dict get $shape role] eq "dummy"} {
            incr strips
        }
    }
}

# PORTS
# Top plates at the straps' upper ends, bottom plates on the side strips' Metal5
set width [dict get $plan width]
set height [dict get $plan height]
lassign [dict get $plan active] left bottom right top
set middle [expr {($bottom + $top) / 2.0}]
foreach cap {a b} {
    lassign [dict get $plan straps $cap] x0 y0 x1 y1
    box values [draw::snap $x0] [draw::snap [expr {$y1 - 2.0}]] [draw::snap $x1] [draw::snap $y1]
    label top_$cap c m7
}
set edge [expr {$left - [ortho::cf_layout::rule strip_gap] - [ortho::cf_layout::rule strip_w]}]
box values 0 [draw::snap [expr {$middle - 1.0}]] [draw::snap $edge] [draw::snap [expr {$middle + 1.0}]]
label bottom_a c m5
box values [draw::snap [expr {$width - $edge}]] [draw::snap [expr {$middle - 1.0}]] [draw::snap $width] \
    [draw::snap [expr {$middle + 1.0}]]
label bottom_b c m5
draw::ports {top_a bottom_a top_b bottom_b} 0 0 $width $height

# WRITE
draw::write
puts [format "cf_array: %d units a capacitor of %.3f um, %d rows x %d columns (%s from the bottom), %d dummy strips, %.2f x %.2f um" \
    [dict get $plan units] [dict get $plan side] [dict get $plan rows] [dict get $plan columns] \
    [join [dict get $plan pattern] ""] $strips $width $height]
quit -noprompt
