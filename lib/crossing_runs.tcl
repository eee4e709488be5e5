package provide ortho::crossing_runs 1.0
package require ortho::crossings
package require ortho::compare
package require ortho::limits
package require ortho::runs

namespace eval ::ortho::crossing_runs {
    namespace export benches prepare figures judge markdown

    # The sizer's figure in the schematic's form for each row, and its scale to the row's unit
    variable predicted_keys {
        supply_current {supply_current 1e3} dc_gain {gain_db 1} diff_phase_margin {diff_pm_deg 1}
        cm_phase_margin {cm_pm_deg 1} nonlinearity {nonlinearity_pct 1} charge_gain {charge_gain_mv_per_pc 1}
        zero_level {zero_vd_v 1}
    }
}

# BENCH RUNS
# Benches of the sign-off configuration that the crossings run: {name {deck D post P}}
proc ::ortho::crossing_runs::benches {config names} {
    set found [dict create]
    foreach block [ortho::limits::blocks $config bench {name deck post}] {
        dict set found [dict get $block name] [dict create deck [dict get $block deck] \
            post [expr {[dict exists $block post] ? [dict get $block post] : ""}]]
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$config has no bench $name"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

# A run folder for every crossing and bench: {{crossing bench folder} ...}
proc ::ortho::crossing_runs::prepare {crossings benches root netlists runs} {
    set plan {}
    foreach crossing $crossings {
        dict for {bench item} $benches {
            set folder [file join $runs [dict get $crossing name] $bench]
            set deck [ortho::compare::without_wiring \
                [ortho::compare::deck [file join $root [dict get $item deck]] $crossing $netlists]]
            ortho::runs::prepare $folder $deck
            lappend plan [list $crossing $bench $folder]
        }
    }
    return $plan
}

# The bench's post script in its run folder, as signoff runs it: from the
# project's root with SIGNOFF_DIR and the crossing's conditions set
proc ::ortho::crossing_runs::post {root crossing folder command} {
    global env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_CORNER) [dict get $crossing name]
    set env(SIGNOFF_PROCESS) [dict get $crossing process]
    set env(SIGNOFF_VDD) [dict get $crossing vdd]
    set env(SIGNOFF_TEMP) [dict get $crossing temp]
    set status [catch {exec sh -c "cd \"\$1\" && $command" sh $root 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    set path [file join $folder post.log]
    set channel [open $path w]
    puts $channel $output
    close $channel
    if {$status != 0} {
        error "post script of [file tail $folder] at [dict get $crossing name] failed: [lindex [split $output \n] end]"
    }
}

# Figures of every run: {crossing {bench {name value}}}, the post script's with the deck's
proc ::ortho::crossing_runs::figures {plan benches root} {
    set result [dict create]
    foreach item $plan {
        lassign $item crossing bench folder
        set figures [ortho::runs::figures $folder]
        set command [dict get $benches $bench post]
        if {$command ne ""} {
            post $root $crossing $folder $command
            set figures [dict merge $figures [ortho::runs::figures $folder post.log]]
        }
        dict set result [dict get $crossing name] $bench $figures
    }
    return $result
}

# JUDGING
# Binding rows of the limits whose figure one of the benches prints:
# {row {bench B key K min M max M}}, bounds that are absent left out
proc ::ortho::crossing_runs::rows {limits benches} {
    set result [dict create]
    dict for {row item} [ortho::limits::rows $limits] {
        if {[dict get $item stretch]} continue
        if {![regexp {^(\w+)\.(\w+)$} [dict get $item figure] -> bench key]} {
            error "$limits row $row: figure '[dict get $item figure]' is not BENCH.NAME"
        }
        if {$bench ni $benches} continue
        dict set result $row [dict merge [dict filter $item key min max] [dict create bench $bench key $key unit ""]]
    }
    foreach block [ortho::limits::blocks $limits spec {name figure unit about statistic}] {
        set row [dict get $block name]
        if {[dict exists $result $row] && [dict exists $block unit]} {
            dict set result $row unit [dict get $block unit]
        }
    }
    return $result
}

# Each row's figure at each crossing against its bounds: {crossing {row {value met}}}.
# A figure that a run did not print is an error.
proc ::ortho::crossing_runs::judge {rows figures} {
    set result [dict create]
    dict for {name benches} $figures {
        dict for {row item} $rows {
            set bench [dict get $item bench]
            set key [dict get $item key]
            if {![dict exists $benches $bench $key]} {
                error "the $bench run at $name printed no $key"
            }
            set value [dict get $benches $bench $key]
            set met [expr {(![dict exists $item min] || $value >= [dict get $item min])
                && (![dict exists $item max] || $value <= [dict get $item max])}]
            dict set result $name $row [list $value $met]
        }
    }
    return $result
}

# PREDICTIONS

proc ::ortho::crossing_runs::predicted {predictions name row} {
    variable predicted_keys
    if {![dict exists $predicted_keys $row]} {
        return ""
    }
    lassign [dict get $predicted_keys $row] key scale
    if {![dict exists $predictions $name $key]} {
        error "the sizing predicts no $key at crossing $name (ortho-sizer size integrator writes predicted_crossings)"
    }
    return [expr {[dict get $predictions $name $key] * $scale}]
}

# REPORT
proc ::ortho::crossing_runs::cell {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude != 0 && $magnitude < 0.01} {
        return [format %.2g $value]
    }
    return [format [expr {$magnitude >= 100 ? "%.1f" : ($magnitude >= 10 ? "%.2f" : "%.4f")}] $value]
}

proc ::ortho::crossing_runs::heading {row item} {
    return [expr {[dict get $item unit] eq "" ? $row : "$row ([dict get $item unit])"}]
}

proc ::ortho::crossing_runs::bounds {item} {
    if {[dict exists $item min] && [dict exists $item max]} {
        return "[dict get $item min] to [dict get $item max]"
    }
    if {[dict exists $item min]} {
        return "at least [dict get $item min]"
    }
    return "at most [dict get $item max]"
}

# Markdown of the table of crossing by row, each simulated figure with the
# prediction beside it, and the worst crossing of each row
proc ::ortho::crossing_runs::markdown {crossings rows judged predictions run} {
    set names [lmap crossing $crossings {dict get $crossing name}]
    set lines {}
    lappend lines "# Crossings" ""
    lappend lines "Written by \`make crossings\` (benches/checks/crossings.tcl); edit the generator, not this file."
    lappend lines "" {*}$run ""
    set header "| crossing | process | temp (C) | vdd (V) | cap |"
    set rule "|---|---|---|---|---|"
    dict for {row item} $rows {
        append header " [heading $row $item] |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach crossing $crossings {
        set name [dict get $crossing name]
        set line "| $name | [dict get $crossing process] | [dict get $crossing temp] | [dict get $crossing vdd] | [dict get $crossing cap] |"
        dict for {row item} $rows {
            lassign [dict get $judged $name $row] value met
            set text [cell $value]
            set expected [predicted $predictions $name $row]
            if {$expected ne ""} {
                append text " ([cell $expected])"
            }
            if {!$met} {
                append text " **missed**"
            }
            append line " $text |"
        }
        lappend lines $line
    }
    lappend lines "" "Each cell holds the simulated figure and, in brackets, the sizer's prediction in the schematic's form." ""
    lappend lines "| row | limit | worst crossing | simulated | predicted | verdict |" "|---|---|---|---|---|---|"
    dict for {row item} $rows {
        set values [dict map {name result} $judged {lindex [dict get $result $row] 0}]
        set sense [expr {[dict exists $item min] && ![dict exists $item max] ? "min" : "max"}]
        if {[dict exists $item min] && [dict exists $item max]} {
            # A window: the crossing nearest either bound
            set low [ortho::crossings::worst $names $values min]
            set high [ortho::crossings::worst $names $values max]
            set room_low [expr {[lindex $low 1] - [dict get $item min]}]
            set room_high [expr {[dict get $item max] - [lindex $high 1]}]
            set worst [expr {$room_low <= $room_high ? $low : $high}]
        } else {
            set worst [ortho::crossings::worst $names $values $sense]
        }
        lassign $worst name value
        set expected [predicted $predictions $name $row]
        set met [lindex [dict get $judged $name $row] 1]
        set shown "not modelled"
        if {$expected ne ""} {
            set shown [cell $expected]
        }
        lappend lines "| $row | [string trim "[bounds $item] [dict get $item unit]"] | $name | [cell $value] | $shown | [expr {$met ? "met" : "missed"}] |"
    }
    return [join $lines \n]\n
}
