source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::accuracy

set sizer [file join $root bin ortho-sizer]
set points_file [file join $cases table_points.txt]
set edges_file [file join $cases table_points_edges.txt]
set tables [file join $root build tables]

proc figures {args} {
    set result [dict create]
    foreach figure [dict keys $ortho::accuracy::limits] {
        dict set result $figure 1.0
    }
    return [dict merge $result [dict create {*}$args]]
}

# COMPARISON
foreach {name table verdict} {
    high-inside  1.049 0
    high-outside 1.051 1
    low-inside   0.951 0
    low-outside  0.949 1
} {
    test compare-$name "a figure 4.9 % off passes and 5.1 % off fails ($name)" -body {
        llength [ortho::accuracy::misses [ortho::accuracy::compare [figures] [figures gds $table]]]
    } -result $verdict
}

test compare-wider-limit {the pole and noise figures are held to 10 %} -body {
    list [llength [ortho::accuracy::misses [ortho::accuracy::compare [figures] [figures sid 1.099]]]] \
        [llength [ortho::accuracy::misses [ortho::accuracy::compare [figures] [figures csb 0.899]]]]
} -result {0 1}

foreach {name table verdict} {
    high-inside  1.099 0
    high-outside 1.101 1
    low-inside   0.901 0
    low-outside  0.899 1
} {
    test compare-wide-$name "a noise figure 9.9 % off passes and 10.1 % off fails ($name)" -body {
        llength [ortho::accuracy::misses [ortho::accuracy::compare [figures] [figures sfl $table]]]
    } -result $verdict
}

test compare-sense {the error is the table against the simulation} -body {
    set row [lsearch -inline -index 0 [ortho::accuracy::compare [figures id 2.0] [figures id 1.0]] id]
    lindex $row 3
} -result -0.5

test compare-missing {a figure missing from the simulation is an error} -body {
    ortho::accuracy::compare [dict remove [figures] cgg] [figures]
} -returnCodes error -result {the simulated figures lack cgg}

test compare-garbled {a simulated figure that is no number is an error} -body {
    ortho::accuracy::compare [figures gm nan] [figures]
} -returnCodes error -result {the simulated gm 'nan' is not a number}

test compare-zero {a simulated figure of zero is an error, not an infinite pass} -body {
    ortho::accuracy::compare [figures gds 0] [figures]
} -returnCodes error -result {the simulated gds 0 is not positive}

# WORST FIGURE
# The worst is the largest error against its own limit, in either order of the rows.
foreach {name rows} {
    larger-last  {{id 1 1.02 0.02 0.05} {gds 1 1.04 0.04 0.05}}
    larger-first {{gds 1 1.04 0.04 0.05} {id 1 1.02 0.02 0.05}}
    limit-last   {{sid 1 1.07 0.07 0.10} {gm 1 0.96 -0.04 0.05}}
    limit-first  {{gm 1 0.96 -0.04 0.05} {sid 1 1.07 0.07 0.10}}
} {
    test worst-$name "the worst figure does not depend on the order ($name)" -body {
        lindex [ortho::accuracy::worst $rows] 0
    } -result [expr {[string match larger* $name] ? "gds" : "gm"}]
}

# POINTS FILE
test points-committed {the committed points are five sizes of each device, one for each table set} -body {
    set sizes {}
    foreach point [ortho::accuracy::read_points $points_file] {
        dict lappend sizes [dict get $point device] [list [dict get $point l] [dict get $point fingers]]
    }
    set sets {}
    foreach point [ortho::accuracy::read_points $points_file] {
        dict lappend sets [dict get $point device] [dict get $point corner]
    }
    list [llength [lsort -unique [dict get $sizes sg13_hv_nmos]]] [llength [lsort -unique [dict get $sizes sg13_hv_pmos]]] \
        [lsort [dict get $sets sg13_hv_nmos]] [lsort [dict get $sets sg13_hv_pmos]]
} -result {5 5 {ff_cold ff_hot ss_cold ss_hot tt} {ff_cold ff_hot ss_cold ss_hot tt}}

test points-missing {a missing point file is an error} -body {
    ortho::accuracy::read_points [file join $scratch no_such_points.txt]
} -returnCodes error -match glob -result {*does not exist}

test points-garbled {a point line with a value missing is an error} -body {
    ortho::accuracy::read_points [write_case short.points "a sg13_hv_nmos tt 1.2 3 0.8 1.0\n"]
} -returnCodes error -match glob -result {*line 1: expected name, device*}

test points-bad-device {a point of a device with no table is an error} -body {
    ortho::accuracy::read_points [write_case device.points "a nokit_nmos tt 1.2 3 0.8 1.0 0.1\n"]
} -returnCodes error -match glob -result {no table for device 'nokit_nmos'*}

test points-twice {a point name given twice is an error, because it names the run folder} -body {
    ortho::accuracy::read_points [write_case twice.points \
        "a sg13_hv_nmos tt 1.2 3 0.8 1.0 0.1\na sg13_hv_pmos tt 1.2 3 0.8 1.0 0.1\n"]
} -returnCodes error -match glob -result {*line 2: point name 'a' is given twice}

test points-bad-name {a point name that is no plain word is an error} -body {
    ortho::accuracy::read_points [write_case name.points "../a sg13_hv_nmos tt 1.2 3 0.8 1.0 0.1\n"]
} -returnCodes error -match glob -result {*point name '../a' is not letters, digits and underscores}

test points-bad-fingers {a fraction of a finger is an error} -body {
    ortho::accuracy::read_points [write_case fingers.points "a sg13_hv_nmos tt 1.2 2.5 0.8 1.0 0.1\n"]
} -returnCodes error -match glob -result {*fingers '2.5' is not a whole number*}

# SIMULATION AGAINST THE TABLES
# Each point is held against its own limits in a test of its own, so that a
# failing point can be listed by name.
set points [concat [ortho::accuracy::read_points $points_file] [ortho::accuracy::read_points $edges_file]]
if {[catch {
    set all [ortho::accuracy::run $points [file join $root signoff integrator.limits.toml] $tables \
        [file join $scratch accuracy] 2]
} message]} {
    set all [dict create]
    set failure $message
}

foreach point $points {
    set name [dict get $point name]
    test accuracy-$name "the tables agree with a single-point simulation at $name" -body {
        if {[info exists failure]} {
            error $failure
        }
        set rows [dict get $all $name]
        list [llength $rows] [ortho::accuracy::misses $rows]
    } -result {11 {}}
}

test accuracy-report {the report names the worst figure of each point and its verdict} -body {
    if {[info exists failure]} {
        error $failure
    }
    set results [dict create]
    foreach point [ortho::accuracy::read_points $points_file] {
        dict set results [dict get $point name] [dict get $all [dict get $point name]]
    }
    set report [ortho::accuracy::report $results]
    list [llength [regexp -all -inline -line {^\w+: worst \w+ [-+][0-9.]+ % against [0-9]+ %$} $report]] \
        [lindex [split $report \n] end]
} -result {10 {accuracy: 10 points, 110 figures, every one within its limit}}

test accuracy-report-miss {a figure over its limit is reported with its error} -body {
    set report [ortho::accuracy::report [dict create p1 [list {id 1 1.07 0.07 0.05} {sid 1 1.02 0.02 0.10}]]]
    lrange [split $report \n] end-1 end
} -result {{p1: id +7.00 % off the table is over the 5 % limit} {accuracy: 1 of 2 figures over their limits}}

test accuracy-no-tables {without tables the comparison fails} -body {
    run $sizer accuracy --tables [file join $scratch no_tables] --runs [file join $scratch accuracy_none] --jobs 2
} -match glob -result {1 {ortho-sizer: point nmos_tt: device table *sg13_hv_nmos_tt.tab does not exist*}}

cleanupTests
