# The shield's capacitance on each output of the extracted tile against the
# hand figure from its plates and stripes. Writes doc/tile_extraction.md.
#
#   tclsh benches/checks/tile.tcl [--out FILE] [--extracted DIR]
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require ortho::compare
package require ortho::runs
package require ortho::sizer
package require ortho::integrator

if {[catch {ortho::runs::options $argv [list --out [file join $root doc tile_extraction.md] \
        --extracted [file join $root build extracted]] benches/checks/tile.tcl} opts]} {
    puts stderr "tile: $opts"
    exit 2
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

if {[catch {
    set plan [ortho::integrator::layout_plan integrator \
        [ortho::sizer::read_sizing [file join $root build integrator sizing.tcl]]]
    set netlist [file join [dict get $opts --extracted] integrator.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing (signoff extract signoff/integrator.toml integrator)"
    }

    # PLAN OF THE SHIELD AND PLATES
    set boxes [file join $root build checks integrator.shield]
    file mkdir [file dirname $boxes]
    set lines {}
    foreach stripe [dict get $plan stripes] {
        lappend lines "stripe [join [lmap value $stripe {format %.3f $value}]]"
    }
    dict for {net items} [dict get $plan plates] {
        foreach box $items {
            lappend lines "plate $net [join [lmap value $box {format %.3f $value}]]"
        }
    }
    set channel [open $boxes w]
    puts $channel [join $lines \n]
    close $channel

    # COMPARISON
    set status [catch {exec $python [file join $here shield.py] $boxes $netlist 2>@1} table options]
    regsub {\n?child process exited abnormally$} $table "" table
    if {$status && [lindex [dict get $options -errorcode] 2] != 1} {
        error "shield.py could not compare: $table"
    }
    set verdict [expr {$status ? "outside" : "within"}]

    set text "# Shield capacitance of the extracted tile

`make extraction-tile` (`benches/checks/tile.tcl`) extracted the integrator tile with `signoff extract`
and compared the capacitance from each output to vss with the shield's hand figure, [ortho::compare::run_note $root].
This file is written by that script; it is not edited by hand.

The hand figure is the overlap of the output's bottom plates (Metal5) with the shield's stripes at
68 aF/um2 (Metal4 to Metal5, SG13G2 Process Specification, section 2.17, typical), with the plates' edges
over a stripe at 49.5 aF/um and the stripes' edges under a plate at 42.0 aF/um. The specification lists no
fringe, so those two come from the kit's Magic extraction rules. The extraction also holds the outputs'
tracks and lines to vss, so the ratio sits a little above 1, and the limit is 5 %: a factor of 2 in either
figure fails it by far. The stripe that covers least of an output holds [format %.1f [expr {100.0 * [dict get [ortho::tile_layout::least_share $plan] share]}]] % of the overlap of [dict get [ortho::tile_layout::least_share $plan] net],
which this limit would not see; the layout rule check fails a tile whose stripes cover under 97 % of the
array or any stripe without its Via3 (`rules-tile-*` in `tests/check_rules.test`).

```
$table
```

Every output lies $verdict the limit.
"
    set channel [open [dict get $opts --out] w]
    puts -nonewline $channel $text
    close $channel
    puts $text
    puts "tile: wrote [dict get $opts --out]"
    if {$status} {
        exit 1
    }
} message]} {
    puts stderr "tile: $message"
    exit 2
}
