source [file join [file dirname [file normalize [info script]]] setup.tcl]

set planted [file join $cases refusals]

# PLANTED WRONG ANSWERS
# Each patch, the test file of the copy it is run against, and the tests that must fail with it
set refusals {
    diode_off_curve             sizer.test {diode-off-curve diode-off-curve-low corner-bias-diode-off}
    diode_one_pass              sizer.test {diode-vgs-fixed-point}
    mirror_off_curve            sizer.test {mirror-off-curve mirror-off-curve-low mirror-curve-ends}
    corner_bias_cascode         sizer.test {corner-bias-cascode-off}
    corner_bias_nodes           sizer.test {corner-bias-nodes}
    corner_bias_node_bound      sizer.test {corner-bias-nodes}
    corner_bias_pair            sizer.test {corner-bias-pair-off}
    judge_gate_diodes           sizer.test {judge-gate-diodes-nodes sized-runs}
    gate_diode_loose            sizer.test {gate-diode-miss-edge}
    gate_diode_tight            sizer.test {judge-gate-diodes-kept judge-gate-diodes-nodes gate-diode-miss-edge}
    gate_diode_first            sizer.test {gate-diode-order}
    form_unknown                sizer.test {device-form-unknown}
    form_cgd                    sizer.test {device-form-caps corner-figures-form}
    form_cascodes               sizer.test {corner-figures-form}
    compare_extracted_unchecked cli.test   {cli-compare-extracted-empty cli-compare-extracted-missing cli-compare-extracted-other}
    compare_runs_first          cli.test   {cli-compare-extracted-empty}
    compare_extracted_missing   cli.test   {cli-compare-extracted-missing}
    compare_extracted_any       cli.test   {cli-compare-extracted-other}
}

# A copy of the tree with one patch applied, or none. The tables and the sizing are
# linked rather than copied, since the tests only read them.
proc planted_copy {name patch} {
    global root scratch
    set copy [file join $scratch refusals $name]
    file delete -force $copy
    file mkdir [file join $copy signoff] [file join $copy build]
    foreach folder {lib bin tests spec} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    file copy [file join $root signoff integrator.limits.toml] [file join $copy signoff]
    foreach folder {tables integrator} {
        file link -symbolic [file join $copy build $folder] [file join $root build $folder]
    }
    if {$patch eq ""} {
        return $copy
    }
    lassign [run patch -p1 --forward --batch --fuzz=0 -d $copy -i $patch] status output
    if {$status != 0} {
        error "[file tail $patch] does not apply: $output"
    }
    return $copy
}

# Verdict of each named test of one test file of a copy: {name FAILED|passed|missing ...}.
# The output is kept in the copy as FILE.log.
proc verdicts {copy file names} {
    lassign [run [info nameofexecutable] [file join $copy tests $file] -match $names -verbose pe] status output
    set channel [open [file join $copy $file.log] w]
    puts $channel $output
    close $channel
    if {![regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $output]} {
        error "$file of the copy ended without its totals: [string range $output end-1500 end]"
    }
    set result {}
    foreach name $names {
        if {[string first "==== $name FAILED" $output] >= 0} {
            lappend result [list $name FAILED]
        } elseif {[string first "++++ $name PASSED" $output] >= 0} {
            lappend result [list $name passed]
        } else {
            lappend result [list $name missing]
        }
    }
    return $result
}

# Lines of a patch ahead of its first file
proc patch_header {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string range $text 0 [expr {[string first "\n--- " $text] - 1}]]
}

# THE FOLDER
test refusals-listed {every patch of the folder is run, and every patch run is in the folder} -body {
    lsort [lmap path [glob -nocomplain -directory $planted *.patch] {file rootname [file tail $path]}]
} -result [lsort [lmap {name file names} $refusals {set name}]]

test refusals-headers {every patch begins as a deliberate test bug and names the tests it must break} -body {
    set faults {}
    foreach {name file names} $refusals {
        set text [patch_header [file join $planted $name.patch]]
        if {![string match "Deliberate test bug: *" $text]} {
            lappend faults "$name: no deliberate test bug line"
        }
        foreach test $names {
            if {[string first $test [string map {\n " "} $text]] < 0} {
                lappend faults "$name: $test not named"
            }
        }
    }
    set faults
} -result {}

test refusals-stale {a patch that does not apply fails the copy} -body {
    set patch [write_case stale.patch "Deliberate test bug: a hunk whose lines no longer exist.\n\n--- a/lib/sizer.tcl\n+++ b/lib/sizer.tcl\n@@ -1,2 +1,2 @@\n-no such line\n+another line\n no such context\n"]
    planted_copy stale $patch
} -returnCodes error -match glob -result {stale.patch does not apply: *FAILED*}

# A test that fails without any patch would count as caught by every patch
test refusals-control {every test that a patch must break passes on a copy without a patch} -body {
    set copy [planted_copy control ""]
    set faults {}
    foreach file {sizer.test cli.test} {
        set names {}
        foreach {name test_file tests} $refusals {
            if {$test_file eq $file} {
                lappend names {*}$tests
            }
        }
        foreach item [verdicts $copy $file [lsort -unique $names]] {
            if {[lindex $item 1] ne "passed"} {
                lappend faults "$file: $item"
            }
        }
    }
    set faults
} -result {}

# EACH PATCH
foreach {name file names} $refusals {
    test refusal-$name "the tests that $name.patch must break fail with it" -body {
        verdicts [planted_copy $name [file join $planted $name.patch]] $file $names
    } -result [lmap test $names {list $test FAILED}]
}

cleanupTests
