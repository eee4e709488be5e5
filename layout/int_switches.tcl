# ortho-sizer passes the project root, the sizing file and the output paths in
# the environment. The rows, rings and places come from ortho::switch_layout.
lappend auto_path [file join $env(ORTHO_ROOT) lib]
package require ortho::sizer
package require ortho::rows
package require ortho::integrator
package require ortho::switch_layout
source [file join $env(ORTHO_ROOT) layout rows.tcl]

set plan [ortho::integrator::layout_plan int_switches [ortho::sizer::read_sizing $env(ORTHO_SIZING)]]
set frame [ortho::switch_layout::frame $plan]
lassign [ortho::switch_layout::estimate $plan] estimated

# DEVICE CELLS
foreach group [dict get $plan groups] {
    draw::prepare [dict get $group families]
}

# SPINE AND GROUPS
set tracks [draw::planned_groups int_switches $plan $frame]
draw::tracks $tracks
draw::lines
lassign [dict get $frame outline] left bottom right top
draw::ports [dict get $plan ports] $left $bottom $right $top

# WRITE
draw::write
puts "int_switches: $draw::finger_count fingers in $draw::device_count segments, [llength [ortho::switch_layout::dummies $plan]] of them dummies, [format %.2f [expr {$right - $left}]] x [format %.2f [expr {$top - $bottom}]] um, outline estimated [format %.1f $estimated] um2"
quit -noprompt
