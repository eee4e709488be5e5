# Runs op, openloop, loop and linearity at the sixteen crossings of the ranges on
# the schematic netlists, holds every binding row that they print against its
# limit and writes the table of crossing by row with the sizer's predictions.
#
#   tclsh benches/checks/crossings.tcl [--jobs N] [--out FILE] [--sizing FILE]
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require ortho::crossings
package require ortho::crossing_runs
package require ortho::sizer

set names {op openloop loop linearity}
if {[catch {ortho::runs::options $argv [list --jobs 2 --out [file join $root doc crossings.md] \
        --sizing [file join $root build integrator sizing.tcl]] benches/checks/crossings.tcl} opts]} {
    puts stderr "crossings: $opts"
    exit 1
}
set jobs [dict get $opts --jobs]
set out [dict get $opts --out]
set sizing [dict get $opts --sizing]

proc progress {folder ended count} {
    puts "crossings: $ended/$count [file tail [file dirname $folder]] [file tail $folder] ended"
    flush stdout
}

# The commit of the tree that ran, the table that the run rewrites left out
proc commit {root out} {
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        return "no commit"
    }
    set pathspec [list .]
    set inside [string range $out [string length $root/] end]
    if {[string match $root/* $out]} {
        lappend pathspec ":(exclude)$inside"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no -- {*}$pathspec} changes] && $changes ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

set limits [file join $root signoff integrator.limits.toml]
set config [file join $root signoff integrator.toml]
set netlist [file join $root build netlist integrator.spice]
set runs [file join $root build runs crossings]
if {[catch {
    set design [ortho::sizer::read_sizing $sizing]
    set predictions [dict get $design predicted_crossings]
    if {[dict size $predictions] == 0} {
        error "$sizing holds no predicted_crossings (ortho-sizer size integrator writes them)"
    }
    set crossings [ortho::crossings::cases $limits]
    set benches [ortho::crossing_runs::benches $config $names]
    set rows [ortho::crossing_runs::rows $limits $names]
    set plan [ortho::crossing_runs::prepare $crossings $benches $root [list $netlist] $runs]

    set started [clock seconds]
    ortho::runs::run_or_fail [lmap item $plan {lindex $item 2}] $jobs "crossing run" progress
    set seconds [expr {[clock seconds] - $started}]
    set figures [ortho::crossing_runs::figures $plan $benches $root]
    set judged [ortho::crossing_runs::judge $rows $figures]

    set run [list "Run of commit [commit $root [file normalize $out]] on [clock format $started -format {%Y-%m-%d} -gmt 1]:\
        [llength $plan] runs of [join $names {, }] on the schematic netlists,\
        $jobs at a time, one thread each, in $seconds s."]
    set text [ortho::crossing_runs::markdown $crossings $rows $judged $predictions $run]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr "crossings: $message"
    exit 1
}

set missed 0
dict for {name result} $judged {
    dict for {row item} $result {
        if {![lindex $item 1]} {
            puts "crossings: $row missed at $name: [lindex $item 0]"
            incr missed
        }
    }
}
puts "crossings: [llength $plan] runs in $seconds s, $missed figures past their limits; wrote $out"
exit [expr {$missed > 0}]
