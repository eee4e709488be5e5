# The input pair alone. ortho-sizer passes the project root, the parameter file
# and the output paths in the environment.
lappend auto_path [file join $env(ORTHO_ROOT) lib]
package require ortho::params
package require ortho::pair
package require ortho::rows
source [file join $env(ORTHO_ROOT) layout rows.tcl]
source [file join $env(ORTHO_ROOT) layout pair_cell.tcl]

set params [ortho::params::read_input_pair $env(ORTHO_PARAMS)]
lassign [draw_pair_cell $params] x1 y1

draw::write
puts "input_pair: $draw::finger_count fingers in $draw::device_count segments, [format %.2f $x1] x [format %.2f $y1] um"
quit -noprompt
