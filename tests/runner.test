source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runner [file join $root tests all.tcl]
set folder [file join $scratch runner]

proc suite {files pending} {
    file delete -force $::folder
    file mkdir $::folder
    set header "package require tcltest 2.5\nnamespace import ::tcltest::*\n"
    dict for {name body} $files {
        set channel [open [file join $::folder $name.test] w]
        puts $channel "$header$body\ncleanupTests"
        close $channel
    }
    set list [file join $::folder pending]
    set channel [open $list w]
    puts $channel $pending
    close $channel
    return [run [info nameofexecutable] $::runner $::folder $list]
}

set passing {test good-one {} -body {expr 1} -result 1}
set failing {test bad-one {} -body {expr 1} -result 2}

test runner-all-pass {passing tests pass} -body {
    lindex [suite [list a $passing] ""] 0
} -result 0

test runner-unlisted-failure {a failure not on the list fails the run} -body {
    suite [list a $passing b $failing] ""
} -match glob -result {1 *1 passed, 1 failed*failed and not listed: bad-one*}

test runner-listed-miss {a failure listed as a miss does not fail the run} -body {
    suite [list a $passing b $failing] "miss:bad-one   the case fails and stays in"
} -match glob -result {0 *listed miss: bad-one*1 passed, 1 failed*}

test runner-mended-miss {a listed miss that passes fails the run until its row goes} -body {
    suite [list a $passing] "miss:good-one   the case fails and stays in"
} -match glob -result {1 *miss:good-one passes now*}

test runner-crash {a test file that dies fails the run} -body {
    suite [list a $passing c {error "broken file"}] ""
} -match glob -result {1 *failed and not listed: c.test:crashed*}

test runner-no-pending {a missing pending list fails the run} -body {
    run [info nameofexecutable] $runner $folder [file join $scratch no_such_pending]
} -match glob -result {1 {tests: the pending list can't be read*}}

# SCRIPT OPTIONS
package require ortho::runs

test options-defaults {no options give the defaults} -body {
    ortho::runs::options {} {--jobs 1 --out a.md} x.tcl
} -result {--jobs 1 --out a.md}

test options-given {given options replace their defaults, in either order} -body {
    list [ortho::runs::options {--out b.md --jobs 4} {--jobs 1 --out a.md} x.tcl] \
        [ortho::runs::options {--jobs 4 --out b.md} {--jobs 1 --out a.md} x.tcl]
} -result {{--jobs 4 --out b.md} {--jobs 4 --out b.md}}

test options-unknown {an unknown option fails with the usage} -body {
    ortho::runs::options {--corner tt} {--jobs 1} x.tcl
} -returnCodes error -result {unknown option '--corner'; usage: tclsh x.tcl [--jobs JOBS]}

test options-no-value {an option without its value fails} -body {
    ortho::runs::options {--jobs} {--jobs 1} x.tcl
} -returnCodes error -result {option --jobs has no value; usage: tclsh x.tcl [--jobs JOBS]}

cleanupTests
