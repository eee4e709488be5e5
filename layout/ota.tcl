# ortho-sizer passes the project root, the sizing file and the output paths in
# the environment. The groups and their order come from ortho::ota_layout.
lappend auto_path [file join $env(ORTHO_ROOT) lib]
package require ortho::params
package require ortho::pair
package require ortho::rows
package require ortho::ota
package require ortho::sizer
source [file join $env(ORTHO_ROOT) layout rows.tcl]
source [file join $env(ORTHO_ROOT) layout pair_cell.tcl]
package require ortho::ota_layout

set design [ortho::sizer::read_sizing $env(ORTHO_SIZING)]
set pair_params [ortho::ota::pair_params $design]
lassign [ortho::ota_layout::choose [ortho::ota::core $design] $pair_params] plan estimated

# DEVICE CELLS AND THE PAIR
foreach group [dict get $plan groups] {
    draw::prepare [dict get $group families]
}
lassign [draw_pair_cell $pair_params] pair_x1 pair_y1
set pair_lines [dict create]
foreach net [ortho::pair::ports] {
    dict set pair_lines $net [lindex [dict get $draw::lines $net] 0]
}
set pair_fingers $draw::finger_count
set pair_devices $draw::device_count

# SPINE
# The first six lines continue the pair's, at the same places: its b line is
# tied to its s line (both the tail) below the pair and carries no label.
draw::reset
load ota -silent
set nets [list {in_p 0.30} {in_n 0.30} {fold_n 0.30} {fold_p 0.30} {tail 0.30} {tail_well 0.30}]
foreach net [dict get $plan spine] {
    lappend nets [list $net [expr {$net in {vdd vss} ? $draw::rail_w : $draw::line_w}]]
}
set spine_end [draw::spine $nets 0.0]
foreach {ota_net pair_net} {in_p ga in_n gb fold_n da fold_p db tail s tail_well b} {
    if {abs([draw::line_x $ota_net] - [dict get $pair_lines $pair_net]) > 1e-6} {
        error "the OTA's $ota_net line misses the pair's $pair_net line"
    }
}

# GROUPS
set x0 [expr {$spine_end + $draw::spine_gap}]
set y0 0.0
set tracks {}
set right 0.0
foreach group [dict get $plan groups] {
    lassign [draw::group [dict get $group families] [dict get $group kind] [dict get $group ring] $x0 $y0] \
        x1 y1 group_tracks
    lappend tracks {*}$group_tracks
    set right [expr {max($right, $x1)}]
    puts "group [dict get $group name]: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
    set y0 [expr {$y1 + $draw::group_gap}]
}
draw::tracks $tracks

# THE PAIR ON TOP
set pair_y0 $y0
box values 0 0 0 0
getcell input_pair child 0 0 parent 0 [draw::snap $pair_y0]
set right [expr {max($right, $pair_x1)}]
set top [expr {$pair_y0 + $pair_y1}]
set join_y [expr {$pair_y0 - 0.8}]
draw::rect m2 [expr {[draw::line_x tail] - $draw::via / 2}] [expr {$join_y - $draw::track_w / 2}] \
    [expr {[draw::line_x tail_well] + $draw::via / 2}] [expr {$join_y + $draw::track_w / 2}]
draw::via_at via2 [draw::line_x tail] $join_y
draw::via_at via2 [draw::line_x tail_well] $join_y
draw::reach tail $join_y
draw::reach tail_well $join_y
set extra {}
foreach net {in_p in_n fold_n fold_p tail tail_well} {
    dict set extra $net [list [expr {$pair_y0 + 0.5}]]
}
draw::lines $extra {tail_well}
draw::ports [ortho::ota::ports] 0 0 $right $top

# WRITE
draw::write
puts "ota: [expr {$draw::finger_count + $pair_fingers}] fingers in [expr {$draw::device_count + $pair_devices}] segments, rows cut at [dict get $plan row_length] um, [format %.2f $right] x [format %.2f $top] um, outline estimated [format %.1f $estimated] um2"
quit -noprompt
