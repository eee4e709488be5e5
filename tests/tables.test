source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::limits
package require ortho::tables
package require ortho::lookup

set sizer [file join $root bin ortho-sizer]
set fixture_dir [file join $cases tables]
set fixture [file join $fixture_dir sg13_hv_nmos_tt.tab]
set locked [file join $root signoff integrator.limits.toml]

# SYNTHETIC TABLES
# An EKV-like device whose ID per width at equal gm/ID is A / L^p * exp(-k VSB),
# so log interpolation in L and VSB is exact on it. The threshold moves by one
# VGS step for each VSB step, so every node samples the same curve.
proc ekv_table {name args} {
    set o [dict merge {
        lengths {1 4} vds {1 2} vsb {0 0.25} power 1.0 k 2.0 n {} drop {} value {} spike {}
    } $args]
    set ut 0.025
    set lines [list "device sg13_hv_nmos" "corner tt" "process tt" "temp 27" "finger_w 2e-06" \
        "junctions as=0.68p ad=0.68p ps=4.68u pd=4.68u" \
        "columns l vgs vds vsb id_w gm_id gm_gds ft cgg_w cgd_w cdb_w csb_w sid_w sfl_w gmb_gm cgg_sch_w cgd_sch_w"]
    set row 0
    foreach l [dict get $o lengths] {
        set slope 1.4
        if {[dict exists $o n $l]} {
            set slope [dict get $o n $l]
        }
        foreach vds [dict get $o vds] {
            foreach vsb [dict get $o vsb] {
                set vt [expr {0.5 + 0.1 * $vsb}]
                set scale [expr {1e-2 / pow($l, [dict get $o power]) * exp(-[dict get $o k] * $vsb)}]
                for {set step 0} {$step <= 60} {incr step} {
                    set vgs [expr {$step * 0.025}]
                    set x [expr {($vgs - $vt) / (2.0 * $slope * $ut)}]
                    set soft [expr {log(1.0 + exp($x))}]
                    set id [expr {$scale * $soft * $soft}]
                    set gm_id [expr {1.0 / (1.0 + exp(-$x)) / $soft / ($slope * $ut)}]
                    incr row
                    if {$row in [dict get $o drop]} continue
                    set fields [list $l [format %.4f $vgs] $vds $vsb $id $gm_id [expr {50.0 * $l}] 1e9 \
                        [expr {1e-9 * $l}] 2e-10 3e-10 [expr {3e-10 + 1e-10 * $vsb}] 1e-21 1e-17 [expr {0.3 - 0.1 * $vsb}] [expr {1.3e-9 * $l}] 2.5e-10]
                    if {[dict exists $o value $row]} {
                        lset fields 4 [dict get $o value $row]
                    }
                    if {[dict exists $o spike $row]} {
                        lset fields 5 [dict get $o spike $row]
                    }
                    lappend lines [join $fields]
                }
            }
        }
    }
    set folder [file join $::scratch synthetic $name]
    file mkdir $folder
    set path [file join $folder sg13_hv_nmos_tt.tab]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc figure {path name args} {
    dict get [ortho::lookup::at $path {*}$args] $name
}

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

# LIMITS FILE
test limits-corners {the locked corners give the table corners and temperatures} -body {
    set result {}
    foreach corner [ortho::limits::corners $locked] {
        lappend result [dict get $corner name] [dict get $corner process] [dict get $corner temp]
    }
    set result
} -result {tt tt 27 ss_hot ss 85 ff_cold ff -40}

test limits-missing {a missing limits file is an error} -body {
    ortho::limits::corners [file join $scratch no_such.toml]
} -returnCodes error -match glob -result {*does not exist}

test limits-no-corner {a limits file without corners is an error} -body {
    ortho::limits::corners [write_case empty.toml "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {*holds no \[\[corner\]\]}

test limits-garbled {a corner line that is not key = value is an error} -body {
    ortho::limits::corners [write_case garbled.toml "\[\[corner\]\]\nname = \"tt\"\nprocess tt tt\n"]
} -returnCodes error -match glob -result {*line 3: expected 'key = value'*}

test limits-no-temp {a corner without a temperature is an error} -body {
    ortho::limits::corners [write_case notemp.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\n"]
} -returnCodes error -match glob -result {*key 'temp' is missing}

test limits-bad-process {a process that is no kit corner is an error} -body {
    ortho::limits::corners [write_case process.toml \
        "\[\[corner\]\]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 3.3\ntemp = 27\n"]
} -returnCodes error -match glob -result {*process 'nokit' is not one of*}

test limits-rows {the locked rows give their figures and bounds} -body {
    set rows [ortho::limits::rows $locked]
    list [dict get $rows dc_gain] [dict get $rows charge_gain min] [dict get $rows charge_gain max] \
        [dict get $rows cmrr stretch]
} -result {{figure openloop.gain_db min 66 stretch 0} 219 297 1}

test limits-row-no-bound {a row with neither min nor max is an error} -body {
    ortho::limits::rows [write_case nobound.toml "\[\[spec\]\]\nname = \"g\"\nfigure = \"a.b\"\n"]
} -returnCodes error -match glob -result {*row g: neither min nor max is given}

test limits-row-bad-bound {a bound that is not a number is an error} -body {
    ortho::limits::rows [write_case badbound.toml "\[\[spec\]\]\nname = \"g\"\nfigure = \"a.b\"\nmin = high\n"]
} -returnCodes error -match glob -result {*min 'high' is not a number}

test limits-row-unquoted {an unquoted row name is an error} -body {
    ortho::limits::rows [write_case unquoted.toml "\[\[spec\]\]\nname = g\nfigure = \"a.b\"\nmin = 1\n"]
} -returnCodes error -match glob -result {*spec name g is not a quoted string}

test limits-no-rows {a limits file without rows is an error} -body {
    ortho::limits::rows [write_case norows.toml "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {*holds no \[\[spec\]\]}

test limits-parameters {a corner's inline table reads as numbers} -body {
    ortho::limits::parameters [lindex [ortho::limits::corners $locked] 0]
} -result {qfs 7.75e-12 cload 1e-12 csrc 1e-12 tgate 440e-9 thold 1e-6 treset 500e-9}

test limits-parameters-garbled {a parameter that is not name = number is an error} -body {
    ortho::limits::parameters {name tt params {{qfs = 7.75e-12, cload = big}}}
} -returnCodes error -result {corner tt: parameter 'cload = big' is not 'name = number'}

# SWEEP DECKS
set tt_corner {name tt process tt vdd 3.3 temp 27}

test deck-nmos {the NMOS deck sweeps the table grid on one drawn finger} -body {
    set deck [ortho::tables::deck sg13_hv_nmos $tt_corner 1.5]
    list [regexp {\.lib cornerMOShv\.lib mos_tt} $deck] [regexp {\.temp 27} $deck] \
        [regexp {xm d g 0 b sg13_hv_nmos w=2u l=1\.5u ng=1 as=0\.68p ad=0\.68p ps=4\.68u pd=4\.68u pre_layout=0} $deck] \
        [regexp {foreach drain 0\.01 0\.1 0\.15 0\.2 0\.25 0\.3 0\.4 0\.6 0\.8 1\.2 1\.65 2\.5 2\.9 3\.3\n} $deck] \
        [regexp {foreach bulk 0 -0\.25 -0\.5 -0\.75 -1\.0 -1\.25 -1\.5 -1\.75 -2\.0\n} $deck] \
        [regexp {dc vg 0 3\.3 0\.025} $deck]
} -result {1 1 1 1 1 1}

test deck-pmos {the PMOS deck turns every source the other way} -body {
    set deck [ortho::tables::deck sg13_hv_pmos $tt_corner 0.4]
    list [regexp {foreach drain -0\.01 -0\.1 -0\.15 } $deck] [regexp {foreach bulk 0 0\.25 0\.5 } $deck] \
        [regexp {dc vg 0 -3\.3 -0\.025} $deck] [regexp {sg13_hv_pmos w=2u l=0\.4u} $deck]
} -result {1 1 1 1}

test deck-unknown-device {a device with no table is an error} -body {
    ortho::tables::deck sg13_lv_nmos $tt_corner 1.0
} -returnCodes error -match glob -result {no table for device 'sg13_lv_nmos'*}

test deck-spiceinit {every run folder gets the kit's .spiceinit with one thread} -body {
    set folder [file join $scratch runfolder]
    ortho::runs::prepare $folder "* empty\n.end\n"
    set channel [open [file join $folder .spiceinit] r]
    set text [read $channel]
    close $channel
    list [regexp {osdi\s+'\$PDK_ROOT/\$PDK/libs.tech/ngspice/osdi/psp103.osdi'} $text] \
        [regexp {\nset num_threads=1\n$} $text] [file exists [file join $folder deck.sp]]
} -result {1 1 1}

# SWEEP OUTPUT
set sweep_count [expr {[llength $ortho::tables::vds] * [llength $ortho::tables::vsb] * 133}]

proc sweep_case {name lines} {
    set folder [file join $::scratch sweeps $name]
    file mkdir $folder
    set channel [open [file join $folder sweep.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

test sweep-missing {a run without output is an error} -body {
    set folder [file join $scratch sweeps none]
    file mkdir $folder
    file delete [file join $folder sweep.txt]
    ortho::tables::sweep_rows $folder 1.0
} -returnCodes error -match glob -result {*wrote no sweep.txt}

test sweep-short {a sweep with rows missing is an error} -body {
    ortho::tables::sweep_rows [sweep_case short {"0 1 2 3"}] 1.0
} -returnCodes error -match glob -result "*holds 1 rows, not the $sweep_count of the grid"

test sweep-rows {one full sweep gives its rows per metre of width} -body {
    set line "0 1e-6 1e-5 1e-7 5e-15 4e-16 4e-16 2e-16 -1e-17 5e-16 6e-16 1e-24 1e-18 2e-6 6e-15 4e-16 4e-16 2e-16 -1e-17"
    set lines [lrepeat $sweep_count $line]
    for {set index 0} {$index < $sweep_count} {incr index} {
        lset lines $index 0 [expr {($index % 133) * 0.025}]
    }
    set rows [ortho::tables::sweep_rows [sweep_case full $lines] 1.0]
    lassign [lindex $rows 0] l vgs vds vsb id_w gm_id gm_gds ft cgg_w cgd_w cdb_w csb_w sid_w sfl_w gmb_gm cgg_sch_w cgd_sch_w
    list [llength $rows] $l $vgs $vds $vsb [near $id_w 0.5] [near $gm_id 10] [near $gm_gds 100] \
        [near $cgg_w 3e-9] [near $cgd_w 1.95e-10] [near $cdb_w 2.5e-10] [near $csb_w 3e-10] \
        [near $ft [expr {1e-5 / (2 * acos(-1) * 6e-15)}]] [near $sid_w 5e-19] [near $sfl_w 5e-13] \
        [near $gmb_gm 0.2] [near $cgg_sch_w 3.5e-9] [near $cgd_sch_w 1.95e-10] [lrange [lindex $rows end] 0 3]
} -result [list $sweep_count 1 0.0000 0.01 0 1 1 1 1 1 1 1 1 1 1 1 1 1 {1 3.3000 3.3 2}]

test sweep-negative-current {a non-positive ID is an error} -body {
    set lines [lrepeat $sweep_count "0 -0 1e-5 1e-7 5e-15 4e-16 4e-16 2e-16 -1e-17 5e-16 6e-16 1e-24 1e-18 2e-6 6e-15 4e-16 4e-16 2e-16 -1e-17"]
    for {set index 0} {$index < $sweep_count} {incr index} {
        lset lines $index 0 [expr {($index % 133) * 0.025}]
    }
    ortho::tables::sweep_rows [sweep_case zero $lines] 1.0
} -returnCodes error -match glob -result {*must be positive*}

test sweep-gate-off-grid {a gate voltage off the step is an error} -body {
    set lines [lrepeat $sweep_count "0.01 1e-6 1e-5 1e-7 5e-15 4e-16 4e-16 2e-16 -1e-17 5e-16 6e-16 1e-24 1e-18 2e-6 6e-15 4e-16 4e-16 2e-16 -1e-17"]
    ortho::tables::sweep_rows [sweep_case gate $lines] 1.0
} -returnCodes error -match glob -result {*gate at 0.01 V, expected 0.0 V}

test sweep-garbled {a value in a sweep that is no number is an error} -body {
    set lines [lrepeat $sweep_count "0 1e-6 1e-5 nan 5e-15 4e-16 4e-16 2e-16 -1e-17 5e-16 6e-16 1e-24 1e-18 2e-6 6e-15 4e-16 4e-16 2e-16 -1e-17"]
    for {set index 0} {$index < $sweep_count} {incr index} {
        lset lines $index 0 [expr {($index % 133) * 0.025}]
    }
    ortho::tables::sweep_rows [sweep_case garbled $lines] 1.0
} -returnCodes error -match glob -result {*row 1: 'nan' is not a number}

# RUNNING
test run-bad-model {a deck that names no kit model fails the run} -body {
    set folder [file join $scratch runs badmodel]
    ortho::runs::prepare $folder "* bad model\n.lib cornerMOShv.lib mos_tt\nxm d g 0 0 nokit_nmos w=2u l=1u\nvd d 0 1\nvg g 0 1\n.control\nop\n.endc\n.end\n"
    set failed [ortho::runs::run_all [list $folder] 1]
    list [dict size $failed] [expr {[string length [dict get $failed $folder]] > 0}]
} -result {1 1}

test run-or-fail {a failed run is an error that names it} -body {
    ortho::runs::run_or_fail [list [file join $scratch runs badmodel]] 1 "probe runs"
} -returnCodes error -match glob -result {1 of 1 probe runs failed: badmodel: *}

test run-bad-jobs {a job count below one is an error} -body {
    ortho::runs::run_all {} 0
} -returnCodes error -match glob -result {jobs '0' is not a whole number*}

proc log_case {name text} {
    set folder [file join $::scratch logs $name]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test run-figures {figures printed as name = value are read} -body {
    ortho::runs::figures [log_case good "Circuit: x\nsim_id = 1.5e-06\nNote: done\n"]
} -result {sim_id 1.5e-06}

test run-figures-nan {a figure printed as nan is an error} -body {
    ortho::runs::figures [log_case nan "sim_gm = nan\n"]
} -returnCodes error -match glob -result {*sim_gm = 'nan' is not a number}

test run-figures-garbled {a figure that is no number is an error} -body {
    ortho::runs::figures [log_case garbled "sim_gm = 1.2e-0x5\n"]
} -returnCodes error -match glob -result {*sim_gm = '1.2e-0x5' is not a number}

# LOADING
test load-fixture {the committed fixture loads with its grid} -body {
    list [ortho::lookup::grid $fixture l] [ortho::lookup::grid $fixture vds] \
        [ortho::lookup::grid $fixture vsb] [llength [ortho::lookup::grid $fixture vgs]] \
        [ortho::lookup::header $fixture device]
} -result {{1 1.5} {0.8 1.2} {0 0.25} 41 sg13_hv_nmos}

test load-missing {a missing table is an error that names the command that writes it} -body {
    ortho::lookup::load [file join $scratch no_such.tab]
} -returnCodes error -match glob -result {*does not exist (ortho-sizer tables writes it)}

test load-no-header {a table without its header is an error} -body {
    ortho::lookup::load [write_case noheader.tab "1 0.5 0.8 0 1 2 3\n"]
} -returnCodes error -match glob -result {*line 1: expected a header key*}

test load-missing-column {a table without a needed column is an error} -body {
    ortho::lookup::load [write_case nocolumn.tab \
        "device d\ncorner tt\nprocess tt\ntemp 27\nfinger_w 2e-06\njunctions x\ncolumns l vgs vds vsb id_w\n"]
} -returnCodes error -match glob -result {*column 'gm_id' is missing}

test load-garbled-value {a value that is no number is an error} -body {
    ortho::lookup::load [ekv_table garbled value {5 1e-3x}]
} -returnCodes error -match glob -result {*line 12: '1e-3x' is not a number}

test load-nan {a table value of nan is an error} -body {
    ortho::lookup::load [ekv_table nan value {5 nan}]
} -returnCodes error -match glob -result {*line 12: 'nan' is not a number}

test load-short-row {a row with a value missing is an error} -body {
    set path [ekv_table shortrow]
    set channel [open $path a]
    puts $channel "1 0.5 1 0"
    close $channel
    ortho::lookup::load $path
} -returnCodes error -match glob -result {*expected 17 values, got 4}

test load-hole {a row missing from the grid is an error} -body {
    ortho::lookup::load [ekv_table hole drop 100]
} -returnCodes error -match glob -result {*rows do not fill the grid*}

test load-negative {a non-positive current is an error} -body {
    ortho::lookup::load [ekv_table negative value {70 -1e-6}]
} -returnCodes error -match glob -result {*id_w -1e-6 at l 1 vds 1 vsb 0.25 is not positive}

# INTERPOLATION
set ekv [ekv_table ekv]

test lookup-node {a lookup at a grid node gives the stored row} -body {
    set result [ortho::lookup::at $fixture 1.5 1.2 0.25 2.0 vgs 0.8]
    set channel [open $fixture r]
    set row [lsearch -inline -regexp [split [read $channel] \n] {^1\.5 0\.8000 1\.2 0\.25 }]
    close $channel
    lassign $row l vgs vds vsb id_w gm_id gm_gds ft cgg_w
    list [near [dict get $result id] [expr {$id_w * 2e-6}] 1e-6] [near [dict get $result gm_id] $gm_id 1e-6] \
        [near [dict get $result gm_gds] $gm_gds 1e-6] [near [dict get $result cgg] [expr {$cgg_w * 2e-6}] 1e-6]
} -result {1 1 1 1}

test lookup-log-length {between lengths ID follows 1/L exactly, where linear interpolation is 25 % high} -body {
    set short [figure $ekv id_w 1 1 0 2 gm_id 15]
    set long [figure $ekv id_w 4 1 0 2 gm_id 15]
    set middle [figure $ekv id_w 2 1 0 2 gm_id 15]
    list [near $middle [expr {$short / 2.0}] 1e-9] [format %.0f [expr {100 * (($short + $long) / 2 / $middle - 1)}]]
} -result {1 25}

test lookup-log-current-vsb {across VSB ID follows its exponential at equal gm/ID} -body {
    set low [figure $ekv id_w 1 1 0 2 gm_id 15]
    set middle [figure $ekv id_w 1 1 0.125 2 gm_id 15]
    near $middle [expr {$low * exp(-2.0 * 0.125)}] 1e-9
} -result 1

test lookup-linear-capacitance {capacitances interpolate linearly in VSB} -body {
    near [figure $ekv csb 1 1 0.125 2 gm_id 15] [expr {3.125e-10 * 2e-6}] 1e-9
} -result 1

test lookup-vgs-round-trip {a VGS lookup and a gm/ID lookup at its answer agree} -body {
    set by_vgs [ortho::lookup::at $fixture 1.2 1.0 0.1 6 vgs 0.8625]
    set by_gm_id [ortho::lookup::at $fixture 1.2 1.0 0.1 6 gm_id [dict get $by_vgs gm_id]]
    list [near [dict get $by_gm_id vgs] 0.8625 1e-6] [near [dict get $by_gm_id id] [dict get $by_vgs id] 1e-6]
} -result {1 1}

test lookup-width {figures scale with the width, ratios do not} -body {
    set one [ortho::lookup::at $fixture 1.2 1.0 0.1 2 vgs 0.8625]
    set five [ortho::lookup::at $fixture 1.2 1.0 0.1 10 vgs 0.8625]
    list [near [dict get $five id] [expr {5 * [dict get $one id]}]] [near [dict get $five cgd] [expr {5 * [dict get $one cgd]}]] \
        [near [dict get $five gm_id] [dict get $one gm_id]] [near [dict get $five ft] [dict get $one ft]]
} -result {1 1 1 1}

test pchip-line {the cubic across VDS keeps a straight line straight} -body {
    near [ortho::lookup::pchip {0.1 0.2 0.25 0.3} {1.0 2.0 2.5 3.0} 0.22] 2.2 1e-12
} -result 1

test pchip-no-overshoot {the cubic stays between its two points where the data bend hard} -body {
    set value [ortho::lookup::pchip {0.1 0.2 0.25 0.3} {0.0 1.0 1.0 1.0} 0.15]
    list [expr {$value > 0.5 && $value <= 1.0}] [ortho::lookup::pchip {0.1 0.2 0.25 0.3} {0.0 1.0 1.0 1.0} 0.225]
} -result {1 1.0}

test pchip-two-points {with two points the cubic is the chord} -body {
    near [ortho::lookup::pchip {1 2} {4.0 6.0} 1.25] 4.5 1e-12
} -result 1

test pchip-bend {between VDS points the cubic follows a bend that the chord misses} -body {
    set xs {0.4 0.6 0.8 1.2}
    set ys {}
    foreach x $xs {
        lappend ys [expr {1.0 / $x}]
    }
    set cubic [ortho::lookup::pchip $xs $ys 0.7]
    set chord [expr {([lindex $ys 1] + [lindex $ys 2]) / 2}]
    list [expr {abs($cubic * 0.7 - 1) < 0.01}] [expr {abs($chord * 0.7 - 1) > 0.02}]
} -result {1 1}

# REACH
# The greatest gm/ID at a point is the least of the nodes' peaks, whichever node has it.
foreach {name peaks} {low-first {1 1.6 4 1.2} low-second {1 1.2 4 1.6}} {
    test lookup-reach-$name "the lowest peak of the nodes bounds gm/ID ($name)" -body {
        set path [ekv_table reach-$name n $peaks]
        set top [expr {1.0 / (1.6 * 0.025)}]
        set inside [expr {[ortho::lookup::at $path 2 1 0 2 gm_id [expr {0.98 * $top}]] ne ""}]
        list $inside [catch {ortho::lookup::at $path 2 1 0 2 gm_id [expr {1.02 * $top}]} message] \
            [string match {gm/ID * S/A is outside the * to 24.* S/A*} $message]
    } -result {1 1 1}
}

# The PSP model gives gm/ID far above q/kT below about 1 fA. Such a spike at the
# foot of a sweep must not be taken for the peak.
test lookup-spike {a gm/ID spike at the foot of a sweep is not the peak} -body {
    set path [ekv_table spike spike {1 1500.0 2 300.0 3 12.0}]
    lassign [ortho::lookup::reach $path [ortho::lookup::corners_of $path 2 1 0]] least greatest
    list [expr {$greatest < 30}] [near [figure $path gm_id 2 1 0 2 gm_id 20] 20]
} -result {1 1}

# OFF THE GRID
foreach {name arguments message} {
    l-short   {0.9 1.0 0.1 2 vgs 0.8}   {l 0.9 um is off the table grid (1 to 1.5 um); the lookup never extrapolates}
    l-long    {1.6 1.0 0.1 2 vgs 0.8}   {l 1.6 um is off the table grid (1 to 1.5 um)*}
    vds-low   {1.2 0.7 0.1 2 vgs 0.8}   {vds 0.7 V is off the table grid (0.8 to 1.2 V)*}
    vds-high  {1.2 1.25 0.1 2 vgs 0.8}  {vds 1.25 V is off the table grid (0.8 to 1.2 V)*}
    vsb-high  {1.2 1.0 0.3 2 vgs 0.8}   {vsb 0.3 V is off the table grid (0 to 0.25 V)*}
    vsb-low   {1.2 1.0 -0.05 2 vgs 0.8} {vsb -0.05 V is off the table grid (0 to 0.25 V)*}
    vgs-high  {1.2 1.0 0.1 2 vgs 1.6}   {vgs 1.6 V is off the table grid (0.5000 to 1.5000 V)*}
    vgs-low   {1.2 1.0 0.1 2 vgs 0.45}  {vgs 0.45 V is off the table grid (0.5000 to 1.5000 V)*}
    gm-id-high {1.2 1.0 0.1 2 gm_id 40} {gm/ID 40 S/A is outside the * S/A that every grid node around this point reaches}
    gm-id-low  {1.2 1.0 0.1 2 gm_id 1}  {gm/ID 1 S/A is outside the * S/A that every grid node around this point reaches}
    both      {1.2 1.0 0.1 2 vgs 0.8 gm_id 10} {give exactly one of vgs and gm_id}
    width     {1.2 1.0 0.1 0 vgs 0.8}   {w 0 um is not positive}
} {
    test lookup-off-$name "a lookup off the grid is an error ($name)" -body {
        ortho::lookup::at $fixture {*}$arguments
    } -returnCodes error -match glob -result $message
}

# COMMAND LINE
test cli-lookup {the lookup command prints one line per figure with its unit} -body {
    lassign [run $sizer lookup sg13_hv_nmos --corner tt --l 1.2 --vgs 0.8625 --vds 1.0 --vsb 0.1 --w 7 \
        --tables $fixture_dir] status output
    list $status [regexp -line {^id = \S+ A$} $output] [regexp -line {^cgg = \S+ F$} $output] \
        [regexp -line {^gm_gds = \S+$} $output] [llength [split $output \n]]
} -result {0 1 1 1 17}

test cli-lookup-off-grid {an off-grid lookup exits with an error} -body {
    run $sizer lookup sg13_hv_nmos --corner tt --l 1.2 --vgs 0.8625 --vds 2.0 --vsb 0.1 --tables $fixture_dir
} -result {1 {ortho-sizer: vds 2.0 V is off the table grid (0.8 to 1.2 V); the lookup never extrapolates}}

test cli-lookup-no-table {a corner without a table exits with an error} -body {
    run $sizer lookup sg13_hv_nmos --corner ss_hot --l 1.2 --vgs 0.8 --vds 1.0 --vsb 0.1 --tables $fixture_dir
} -match glob -result {1 {ortho-sizer: device table *sg13_hv_nmos_ss_hot.tab does not exist*}}

test cli-lookup-wrong-device {a device with no table exits with an error} -body {
    run $sizer lookup nokit_nmos --corner tt --l 1.2 --vgs 0.8 --vds 1.0 --vsb 0.1 --tables $fixture_dir
} -match glob -result {1 {ortho-sizer: no table for device 'nokit_nmos'*}}

test cli-lookup-both {VGS and gm/ID together are refused} -body {
    run $sizer lookup sg13_hv_nmos --corner tt --l 1.2 --vgs 0.8 --gm-id 10 --vds 1.0 --vsb 0.1
} -result {1 {ortho-sizer: lookup needs exactly one of --vgs and --gm-id}}

test cli-lookup-garbled-number {a value that is no number is refused} -body {
    run $sizer lookup sg13_hv_nmos --corner tt --l 1.2x --vgs 0.8 --vds 1.0 --vsb 0.1
} -result {1 {ortho-sizer: --l '1.2x' is not a number}}

test cli-lookup-missing-option {a missing bias is refused} -body {
    run $sizer lookup sg13_hv_nmos --corner tt --l 1.2 --vgs 0.8 --vds 1.0
} -result {1 {ortho-sizer: lookup needs --vsb}}

cleanupTests
