set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pending [file join $root signoff pending]
# a folder of .test files and a pending list, for the runner's own tests
if {[llength $argv] == 2} {
    lassign $argv here pending
}

# LISTED MISSES
set misses {}
if {[catch {open $pending r} channel]} {
    puts "tests: the pending list can't be read: $channel"
    exit 1
}
foreach line [split [read $channel] \n] {
    if {[regexp {^miss:(\S+)} $line -> name]} {
        lappend misses $name
    }
}
close $channel

# RUN
set failed {}
set passed 0
set skipped 0
set files [lsort [glob -directory $here *.test]]
foreach file $files {
    catch {exec [info nameofexecutable] $file -verbose e << "" 2>@1} output
    puts $output
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend failed $name
        }
        if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+\d+} $line -> p s]} {
            incr passed $p
            incr skipped $s
        }
    }
    if {![regexp {Total\s+\d+\s+Passed} $output]} {
        lappend failed [file tail $file]:crashed
    }
}

# VERDICT
# A failure listed as a miss: row stays in and does not fail the run.
set unlisted {}
set listed {}
foreach name $failed {
    if {$name in $misses} {
        lappend listed $name
    } else {
        lappend unlisted $name
    }
}
set mended {}
foreach name $misses {
    if {$name ni $failed} {
        lappend mended $name
    }
}
foreach name $listed {
    puts "listed miss: $name"
}
foreach name $mended {
    puts "miss:$name passes now or no longer exists: remove its row from signoff/pending"
}
puts "[expr {$passed}] passed, [llength $failed] failed, $skipped skipped"
if {[llength $unlisted] > 0 || [llength $mended] > 0} {
    puts "failed and not listed: [join $unlisted {, }]"
    exit 1
}
exit 0
