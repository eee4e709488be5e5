source [file join [file dirname [info script]] setup.tcl]
package require ortho::compare
package require ortho::cf_layout

# A cf_array netlist of units on each side, in the extracted form: kit units
# and one plain capacitor between plates of the two sides
proc cf_netlist {name units_a units_b {ports "top_a bottom_a top_b bottom_b"} {side 25.0}} {
    set lines [list ".subckt cf_array $ports"]
    set index 0
    foreach {top bottom count} [list top_a bottom_a $units_a top_b bottom_b $units_b] {
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend lines "XC[incr index] $top $bottom cap_cmim w=${side}e-6 l=${side}e-6"
        }
    }
    lappend lines "C1 top_a bottom_b 2f" "C2 bottom_a 0 0.3p" ".ends"
    return [write_case $name [join $lines \n]\n]
}

# EXTRACTED CF AGAINST ITS UNITS BY HAND
test cf-measured-hand {eight units a side by simulation equal their units by hand within 0.1 %} -body {
    set measured [ortho::compare::measure_cf [cf_netlist cf_eight.spice 8 8] [file join $scratch cf_eight]]
    set hand [expr {8 * (1.5e-15 * 625.0 + 40e-18 * 100.0)}]
    list [expr {abs([dict get $measured a] / $hand - 1) < 1e-3}] [expr {abs([dict get $measured b] / $hand - 1) < 1e-3}]
} -result {1 1}

test cf-missed-unit-a {a unit missing on side a fails that side alone} -body {
    set measured [ortho::compare::measure_cf [cf_netlist cf_seven_a.spice 7 8] [file join $scratch cf_seven_a]]
    lmap {side ratio pass} [ortho::compare::cf_against_hand $measured 8 25.0] {list $side [format %.3f $ratio] $pass}
} -result {{a 0.875 0} {b 1.000 1}}

test cf-missed-unit-b {a unit missing on side b fails that side alone} -body {
    set measured [ortho::compare::measure_cf [cf_netlist cf_seven_b.spice 8 7] [file join $scratch cf_seven_b]]
    lmap {side ratio pass} [ortho::compare::cf_against_hand $measured 8 25.0] {list $side [format %.3f $ratio] $pass}
} -result {{a 1.000 1} {b 0.875 0}}

test cf-tolerance-edges {a Cf just inside 2 % passes and one just past it fails, high and low} -body {
    set hand [expr {8 * [ortho::cf_layout::unit_cap 25.0]}]
    set result {}
    foreach factor {1.019 1.021 0.981 0.979} {
        set measured [dict create a [expr {$hand * $factor}] b $hand]
        lappend result [lindex [ortho::compare::cf_against_hand $measured 8 25.0] 2]
    }
    set result
} -result {1 0 1 0}

test cf-ports-swapped {a netlist whose ports are in another order is refused} -body {
    ortho::compare::cf_deck [cf_netlist cf_swapped.spice 8 8 "bottom_a top_a top_b bottom_b"]
} -returnCodes error -match glob -result {*ports are 'bottom_a top_a top_b bottom_b'*}

test cf-netlist-missing {a missing netlist fails} -body {
    ortho::compare::cf_deck [file join $scratch no_such_cf.spice]
} -returnCodes error -match glob -result {*does not exist*}

test cf-netlist-garbled {a netlist without the cf_array subcircuit fails} -body {
    ortho::compare::cf_deck [write_case cf_garbled.spice "* nothing here\nR1 a b 1k\n"]
} -returnCodes error -match glob -result {*holds no cf_array subcircuit*}

test cf-hand-units {a unit count that is no positive whole number fails} -body {
    ortho::compare::cf_against_hand {a 1e-12 b 1e-12} 0 25.0
} -returnCodes error -match glob -result {*not a positive whole number*}

# WHERE A REPORT'S RUNS COME FROM
test run-note-clean-and-changed {a clean tree gives its commit, a changed file outside doc/ is named, doc/ alone is not} -body {
    set repo [file join $scratch note_repo]
    file delete -force $repo
    file mkdir [file join $repo doc] [file join $repo lib]
    foreach path {doc/note.md lib/code.tcl} {
        set channel [open [file join $repo $path] w]
        puts $channel one
        close $channel
    }
    exec git -C $repo init -q
    exec git -C $repo add -A
    exec git -C $repo -c user.name=test -c user.email=test@localhost commit -q -m first
    set commit [string trim [exec git -C $repo rev-parse --short HEAD]]
    set result [list [expr {[ortho::compare::run_note $repo] eq "at commit $commit"}]]
    set channel [open [file join $repo doc note.md] a]
    puts $channel two
    close $channel
    lappend result [expr {[ortho::compare::run_note $repo] eq "at commit $commit"}]
    set channel [open [file join $repo lib code.tcl] a]
    puts $channel two
    close $channel
    lappend result [expr {[ortho::compare::run_note $repo] eq "at commit $commit with changes to lib/code.tcl not yet committed"}]
} -result {1 1 1}

test run-note-no-repository {a folder outside git fails} -body {
    # outside the project, whose own repository would answer
    set folder [file join /tmp ortho_note_none_[pid]]
    file delete -force $folder
    file mkdir $folder
    set status [catch {ortho::compare::run_note $folder} message]
    file delete -force $folder
    list $status [string match {*not a git repository*} $message]
} -result {1 1}

# CELL AREAS AGAINST THE DRAWN OUTLINES
set outline_script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
if cell is None:
    sys.exit("no cell " + sys.argv[2])
box = cell.dbbox()
print("%.4f %.4f" % (box.width(), box.height()))
}

test cell-areas-gds {the sizer's area of each drawn cell is within 1 % of its outline in build/gds} -body {
    package require ortho::sizer
    package require ortho::integrator
    set design [ortho::sizer::read_sizing [file join $root build integrator sizing.tcl]]
    set faults {}
    dict for {cell estimated} [ortho::integrator::cell_areas [dict get $design parts]] {
        set gds [file join $root build gds $cell.gds]
        if {![file exists $gds]} {
            error "$gds is missing: generate the layouts first"
        }
        lassign [run $python -c $outline_script $gds $cell] status output
        if {$status != 0} {
            error "the outline of $gds can't be read: $output"
        }
        lassign $output width height
        set drawn [expr {$width * $height}]
        if {abs($estimated - $drawn) > 0.01 * $drawn} {
            lappend faults [format {%s: %.1f um2 estimated, %.1f drawn} $cell $estimated $drawn]
        }
    }
    set faults
} -result {}

test tile-area-gds {the sizer's block area is within 1 % of the drawn tile's outline} -body {
    package require ortho::sizer
    set design [ortho::sizer::read_sizing [file join $root build integrator sizing.tcl]]
    set gds [file join $root build gds integrator.gds]
    if {![file exists $gds]} {
        error "$gds is missing: generate the layouts first"
    }
    lassign [run $python -c $outline_script $gds integrator] status output
    if {$status != 0} {
        error "the outline of $gds can't be read: $output"
    }
    lassign $output width height
    set drawn [expr {$width * $height}]
    expr {abs([dict get $design block_area_um2] - $drawn) <= 0.01 * $drawn}
} -result 1

cleanupTests
