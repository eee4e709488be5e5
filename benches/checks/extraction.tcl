# op, openloop and loop at every corner of the limits, on the schematic and
# again with the extracted cells of build/extracted (signoff extract) in place
# of their schematics; writes the shift of each figure to doc/extraction.md.
#
#   tclsh benches/checks/extraction.tcl [--jobs N] [--out FILE] [--extracted DIR]
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require ortho::compare
package require ortho::sizer
package require ortho::runs
package require ortho::params

if {[catch {ortho::runs::options $argv [list --jobs 1 --out [file join $root doc extraction.md] \
        --extracted [file join $root build extracted]] benches/checks/extraction.tcl} opts]} {
    puts stderr "extraction: $opts"
    exit 2
}
set jobs [dict get $opts --jobs]
set out [dict get $opts --out]
set extracted_dir [dict get $opts --extracted]

if {[catch {
    set cells [lsort [glob -nocomplain [file join $extracted_dir *.spice]]]
    if {[llength $cells] == 0} {
        error "no extracted netlist in $extracted_dir: run 'signoff extract signoff/integrator.toml ota' first"
    }
    set replaced [lmap path $cells {file rootname [file tail $path]}]
    set design [ortho::sizer::read_sizing [file join $root build integrator sizing.tcl]]
    set predicted [ortho::compare::prediction $design]
    set limits [file join $root signoff integrator.limits.toml]
    set benches [file join $root benches]
    set schematic_netlist [file join $root build netlist integrator.spice]
    set runs [file join $root build runs extraction]

    set started [clock milliseconds]
    set plain [ortho::compare::run $predicted $limits $benches [list $schematic_netlist] \
        [file join $runs schematic] $jobs]
    set drawn [ortho::compare::run $predicted $limits $benches [concat $cells [list $schematic_netlist]] \
        [file join $runs extracted] $jobs $replaced]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set lines {}
    set worst [dict create]
    foreach row $plain other $drawn {
        lassign $row corner figure predicted_value schematic
        lassign $other other_corner other_figure - extracted
        if {$corner ne $other_corner || $figure ne $other_figure} {
            error "the two runs give different figures: $corner $figure and $other_corner $other_figure"
        }
        lassign [ortho::compare::shift $figure $schematic $extracted] form value
        set text [expr {$form eq "difference" ? [format %+.2f $value] : [format "x %.3f" $value]}]
        lappend lines [format "| %s | %s | %.4g | %.4g | %s |" $corner $figure $schematic $extracted $text]
    }

    set summary {}
    set corners {}
    foreach row $plain {
        if {[lindex $row 0] ni $corners} {
            lappend corners [lindex $row 0]
        }
    }
    foreach corner $corners {
        set gain_plain [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $plain $corner] gain_db] 3]
        set gain_drawn [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $drawn $corner] gain_db] 3]
        set cells_text {}
        foreach kind {dm cm} {
            lassign [ortho::compare::least_margin $plain $corner $kind] plain_pm plain_state
            lassign [ortho::compare::least_margin $drawn $corner $kind] drawn_pm drawn_state
            lappend cells_text [format "%.2f (%s) | %.2f (%s) | %+.2f" $plain_pm $plain_state $drawn_pm $drawn_state \
                [expr {$drawn_pm - $plain_pm}]]
        }
        lappend summary [format "| %s | %.2f | %.2f | %+.2f | %s | %s |" $corner $gain_plain $gain_drawn \
            [expr {$gain_drawn - $gain_plain}] {*}$cells_text]
    }

    set note [ortho::compare::run_note $root]
    set text "# Extraction shift\n\n"
    append text "Written by `benches/checks/extraction.tcl` (`make extraction`) $note; never edit it.\n"
    append text "The op, openloop and loop benches ran at each corner of the limits on the schematic, then with the\n"
    append text "extracted netlists of [join $replaced {, }] (`signoff extract`, [ortho::compare::parasitics $cells]) in place of\n"
    append text "their schematics and every other cell as in the schematic, in [format %.0f $seconds] s with $jobs runs at a time.\n"
    append text "The loop deck's tile wiring is left out of the schematic's runs and kept in the extracted ones.\n\n"
    append text "## Gain and least margins\n\n"
    append text "| corner | gain schematic (dB) | gain extracted (dB) | shift | DM margin schematic (deg) | DM extracted | shift | CM margin schematic (deg) | CM extracted | shift |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    append text [join $summary \n]\n\n
    append text "## Every figure\n\n"
    append text "Gains and margins shift by a difference, currents and frequencies by a ratio.\n\n"
    append text "| corner | figure | schematic | extracted | shift |\n|---|---|---|---|---|\n"
    append text [join $lines \n]\n
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts [join $summary \n]
    puts "extraction: wrote $out ([format %.0f $seconds] s)"
} message]} {
    puts stderr "extraction: $message"
    exit 1
}
