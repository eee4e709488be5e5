# Loop and linearity at tt on the schematic, with the extracted OTA, and with
# the extracted OTA and the three drawn cells around it; both Cf of the
# extracted array against their units by hand; cmrr at the tt samples with the
# extracted array against the schematic. Writes doc/cells_extraction.md.
#
#   tclsh benches/checks/cells.tcl [--jobs N] [--out FILE] [--extracted DIR] [--samples N]
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require ortho::compare
package require ortho::crossing_runs
package require ortho::limits
package require ortho::runs
package require ortho::sizer

if {[catch {ortho::runs::options $argv [list --jobs 1 --out [file join $root doc cells_extraction.md] \
        --extracted [file join $root build extracted] --samples 30] benches/checks/cells.tcl} opts]} {
    puts stderr "cells: $opts"
    exit 2
}
set jobs [dict get $opts --jobs]
set out [dict get $opts --out]
set extracted_dir [dict get $opts --extracted]
set samples [dict get $opts --samples]

# Figures of each form, row labels and how a shift is written
set rows {
    loop diff_pm_deg "least DM margin (deg)" difference
    loop cm_pm_deg "least CM margin (deg)" difference
    linearity gain_mv_per_pc "charge gain (mV/pC)" ratio
    linearity zero_vd_v "zero level (V)" difference
    linearity nonlinearity_pct "nonlinearity (%)" difference
}

# Runs every bench of a form and checks that its extracted cells replaced their schematics
proc run_form {form netlists replaced corner benches runs jobs} {
    global root
    set plan [ortho::crossing_runs::prepare [list $corner] $benches $root $netlists [file join $runs $form]]
    ortho::runs::run_or_fail [lmap item $plan {lindex $item 2}] $jobs "$form run"
    foreach item $plan {
        set log [ortho::params::read_text [file join [lindex $item 2] run.log] "run log"]
        foreach cell $replaced {
            if {![regexp "redefinition of \\.subckt $cell, ignored" $log]} {
                error "[lindex $item 2]: the schematic of $cell was not replaced by its extracted netlist"
            }
        }
    }
    return [dict get [ortho::crossing_runs::figures $plan $benches $root] [dict get $corner name]]
}

proc figure {figures bench key form} {
    if {![dict exists $figures $bench $key]} {
        error "the $form run of $bench printed no $key"
    }
    return [dict get $figures $bench $key]
}

proc shift_text {kind from to} {
    if {$kind eq "ratio"} {
        return [format "x %.4f" [expr {$to / $from}]]
    }
    return [format %+.4f [expr {$to - $from}]]
}

if {[catch {
    set drawn {ota cf_array int_switches sc_cmfb}
    set paths [dict create]
    foreach cell $drawn {
        set path [file join $extracted_dir $cell.spice]
        if {![file exists $path]} {
            error "$path is missing: run 'signoff extract signoff/integrator.toml [join $drawn { }]' first"
        }
        dict set paths $cell $path
    }
    if {![string is entier -strict $samples] || $samples < 2} {
        error "samples '$samples' is not a whole number of at least 2"
    }
    set design [ortho::sizer::read_sizing [file join $root build integrator sizing.tcl]]
    set cf [dict get $design parts cf]
    set schematic_netlist [file join $root build netlist integrator.spice]
    set config [file join $root signoff integrator.toml]
    set limits [file join $root signoff integrator.limits.toml]
    set corner ""
    foreach item [ortho::limits::corners $limits] {
        if {[dict get $item name] eq "tt"} {
            set corner $item
        }
    }
    if {$corner eq ""} {
        error "$limits has no corner tt"
    }
    set benches [ortho::crossing_runs::benches $config {loop linearity}]
    set runs [file join $root build runs cells]
    file delete -force $runs
    set started [clock milliseconds]

    # THREE FORMS
    set forms [list \
        schematic [list [list $schematic_netlist] {}] \
        ota [list [list [dict get $paths ota] $schematic_netlist] {ota}] \
        cells [list [concat [dict values $paths] [list $schematic_netlist]] $drawn]]
    set results [dict create]
    dict for {form item} $forms {
        lassign $item netlists replaced
        dict set results $form [run_form $form $netlists $replaced $corner $benches $runs $jobs]
    }

    # CF OF THE EXTRACTED ARRAY
    set measured [ortho::compare::measure_cf [dict get $paths cf_array] [file join $runs cf]]
    set agreement [ortho::compare::cf_against_hand $measured [dict get $cf units] [dict get $cf side]]
    set hand [expr {[dict get $cf units] * [ortho::cf_layout::unit_cap [dict get $cf side]]}]

    # CMRR AT THE SAMPLES
    set folders {}
    foreach form {schematic array} netlists [list [list $schematic_netlist] \
            [list [dict get $paths cf_array] $schematic_netlist]] {
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set folder [file join $runs cmrr $form $seed]
            ortho::runs::prepare $folder [ortho::compare::deck [file join $root benches cmrr.sp] $corner $netlists \
                "" {} $seed]
            lappend folders $folder
        }
    }
    ortho::runs::run_or_fail $folders $jobs "cmrr sample"
    set cmrr [dict create]
    foreach folder $folders {
        set figures [ortho::runs::figures $folder]
        if {![dict exists $figures cmrr_db]} {
            error "[file join $folder run.log]: no cmrr_db printed"
        }
        dict lappend cmrr [file tail [file dirname $folder]] [list [file tail $folder] [dict get $figures cmrr_db]]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # REPORT
    set note [ortho::compare::run_note $root]
    set text "# Extraction shift of the cells around the OTA\n\n"
    append text "Written by `benches/checks/cells.tcl` (`make extraction-cells`) $note; never edit it.\n"
    append text "The loop and linearity benches ran at tt on the schematic, with the extracted OTA, and with the extracted\n"
    append text "OTA, cf_array, int_switches and sc_cmfb (`signoff extract`, [ortho::compare::parasitics [dict values $paths]]),\n"
    append text "every other cell as in the schematic; then both Cf of the extracted array by an AC run, and the cmrr bench at\n"
    append text "tt samples 1 to $samples with the schematic array and with the extracted one. [format %.0f $seconds] s with $jobs runs at a time.\n\n"
    append text "## Loop and linearity at tt\n\n"
    append text "| figure | schematic | OTA extracted | all four extracted | shift of the three cells |\n|---|---|---|---|---|\n"
    foreach {bench key label kind} $rows {
        set values [lmap form {schematic ota cells} {figure [dict get $results $form] $bench $key $form}]
        lassign $values plain ota cells
        append text [format "| %s | %.4f | %.4f | %.4f | %s |\n" $label $plain $ota $cells [shift_text $kind $ota $cells]]
    }
    append text "\n## Cf of the extracted array\n\n"
    append text [format "By hand, %d units of %g um at 1.5 fF/um2 and 40 aF/um give %.4f pF a side.\n\n" \
        [dict get $cf units] [dict get $cf side] [expr {$hand * 1e12}]]
    append text "| side | extracted (pF) | against hand | within 2 % |\n|---|---|---|---|\n"
    foreach {side ratio pass} $agreement {
        append text [format "| %s | %.4f | %.4f | %s |\n" $side [expr {[dict get $measured $side] * 1e12}] $ratio \
            [expr {$pass ? "yes" : "no"}]]
    }
    append text "\n## CMRR at the tt samples\n\n"
    append text "| array | least (dB) | at sample | mean (dB) |\n|---|---|---|---|\n"
    foreach form {schematic array} label {schematic extracted} {
        set values [dict get $cmrr $form]
        set least [lindex [lsort -real -index 1 $values] 0]
        set sum 0.0
        foreach item $values {
            set sum [expr {$sum + [lindex $item 1]}]
        }
        append text [format "| %s | %.2f | %s | %.2f |\n" $label [lindex $least 1] [lindex $least 0] \
            [expr {$sum / [llength $values]}]]
    }
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts $text
    foreach {side ratio pass} $agreement {
        if {!$pass} {
            error [format "the extracted Cf of side %s is %.4f of its units by hand, past 2 %%" $side $ratio]
        }
    }
    puts "cells: wrote $out ([format %.0f $seconds] s)"
} message]} {
    puts stderr "cells: $message"
    exit 1
}
