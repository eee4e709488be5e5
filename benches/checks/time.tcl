# Times one run of each bench that signoff runs, at tt, on one core at a time:
# first on the schematic netlists, then with each cell that has an extracted
# netlist in build/extracted (signoff extract) in place of its schematic. The
# figures go into the budget ledger (*Budgets*).
#
#   tclsh benches/checks/time.tcl [BENCH ...]
#
# BENCH is op, openloop, loop, linearity, settling, settling_20n (the settling
# bench at the 20 ns gate of the gate_settling row), noise, cmrr, psrr or offset;
# all of them by default. The noise bench names the devices of its netlist, so
# its deck is written again for each form from the netlists as included.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require ortho::runs
package require ortho::params
package require ortho::limits
package require ortho::compare
package require ortho::noise

set benches {op openloop loop linearity settling settling_20n noise cmrr psrr offset}
set netlists [file join $root build netlist]
set limits [file join $root signoff integrator.limits.toml]

# One run in its folder; returns the seconds it took. ngspice takes the first
# definition of a subcircuit and warns of the later one, so an extracted cell
# included first replaces its schematic: the warning must be in the log.
proc timed_run {folder replaced} {
    set start [clock milliseconds]
    ortho::runs::run_or_fail [list $folder] 1 "timed run"
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set log [ortho::params::read_text [file join $folder run.log] "run log"]
    foreach cell $replaced {
        if {![regexp "redefinition of \\.subckt $cell, ignored" $log]} {
            error "[file join $folder run.log]: the schematic of $cell was not replaced by its extracted netlist"
        }
    }
    return $seconds
}

# The noise bench written from the netlists in the order that ngspice reads them
proc noise_deck {netlists path} {
    set text ""
    foreach netlist $netlists {
        append text [ortho::params::read_text $netlist netlist] \n
    }
    set groups [dict get [ortho::noise::netlist_groups $text] groups]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [ortho::noise::deck $groups [join [lmap netlist $netlists {file tail $netlist}] " and "]]
    close $channel
    return $path
}

if {[catch {
    foreach name $argv {
        if {$name ni $benches} {
            error "no bench '$name' to time; the benches are [join $benches {, }]"
        }
    }
    if {[llength $argv] > 0} {
        set benches $argv
    }
    set corners [ortho::limits::corners $limits]
    set tt [lindex $corners [lsearch -exact [lmap corner $corners {dict get $corner name}] tt]]
    set extracted [lsort [glob -nocomplain [file join $root build extracted *.spice]]]
    if {[llength $extracted] == 0} {
        error "no extracted netlist in build/extracted: run 'signoff extract signoff/integrator.toml input_pair' first"
    }
    set cells [lmap path $extracted {file rootname [file tail $path]}]
    puts [format "%-14s %12s %12s %7s" bench schematic extracted ratio]
    puts "# extracted: [join $cells {, }]"
    foreach bench $benches {
        set corner $tt
        set deck $bench
        if {$bench eq "settling_20n"} {
            set deck settling
            dict set corner params [regsub {tgate\s*=\s*[^,\}]+} [dict get $corner params] "tgate = 20e-9"]
        }
        set path [file join $root benches $deck.sp]
        set seconds {}
        foreach form {schematic extracted} {
            set included [list [file join $netlists integrator.spice]]
            set replaced {}
            if {$form eq "extracted"} {
                set included [concat $extracted $included]
                set replaced $cells
            }
            set folder [file join $root build runs timing ${bench}_$form]
            set source $path
            if {$bench eq "noise"} {
                set source [noise_deck $included [file join $root build runs timing noise_$form.sp]]
            }
            ortho::runs::prepare $folder [ortho::compare::deck $source $corner $included]
            lappend seconds [timed_run $folder $replaced]
        }
        lassign $seconds plain drawn
        puts [format "%-14s %12.2f %12.2f %7.2f" $bench $plain $drawn [expr {$drawn / $plain}]]
    }
} message]} {
    puts stderr "time: $message"
    exit 1
}
