package provide ortho::compare 1.0
package require ortho::runs
package require ortho::limits
package require ortho::params
package require ortho::tables
package require ortho::margin
package require ortho::cf_layout
package require ortho::loop_wiring

namespace eval ::ortho::compare {
    namespace export deck run within

    # Prediction and simulation must agree within this factor, margins within
    # degrees; the second pole is placed from a margin, so it is held looser
    variable factor 1.1
    variable pole_factor 1.5
    variable degrees 10.0

    # Loop states of the bench and the sizer's state for each
    variable loop_states {
        reset_cm1 reset_cm1 reset_gap reset_gap reset_cm2 reset_cm2 integrate_zero integrate
        integrate_full integrate hold_zero hold hold_full hold
    }
}

# A bench deck made plain for ngspice at one corner: models, temperature and the
# corner's parameters in front, the netlists included, the bench's title dropped.
# A seed gives a mismatch sample, drawn as signoff draws its sample of that number.
proc ::ortho::compare::deck {bench corner netlists {supply ""} {settings {}} {seed ""}} {
    set text [ortho::params::read_text $bench "bench deck"]
    set body [lrange [split $text \n] 1 end]
    dict for {name value} $settings {
        set index [lsearch -regexp $body "^\\.param $name=\\S+\$"]
        if {$index < 0} {
            error "bench deck $bench has no '.param $name=' line to set"
        }
        lset body $index ".param $name=$value"
    }
    if {$supply eq ""} {
        set supply [dict get $corner vdd]
    }
    set lines [list "* [file rootname [file tail $bench]] at [dict get $corner name], written by ortho-sizer compare"]
    if {$seed eq ""} {
        lappend lines [ortho::tables::model_line [dict get $corner process]]
        lappend lines ".lib cornerCAP.lib cap_[dict get $corner cap]"
    } else {
        if {![string is entier -strict $seed] || $seed < 1} {
            error "sample seed '$seed' is not a positive whole number"
        }
        lappend lines "[ortho::tables::model_line [dict get $corner process]]_mismatch"
        lappend lines ".lib cornerCAP.lib cap_[dict get $corner cap]_mismatch"
    }
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=$supply"
    dict for {key value} [ortho::limits::parameters $corner] {
        lappend lines ".param $key=$value"
    }
    # a fixed seed, as signoff sets one, so that trrandom sources repeat
    lappend lines ".option seed=[expr {$seed eq "" ? 1 : $seed}]"
    foreach netlist $netlists {
        if {![file exists $netlist]} {
            error "netlist $netlist does not exist (ortho-sizer schematic integrator writes it)"
        }
        lappend lines ".include [file normalize $netlist]"
    }
    return [join [concat $lines $body] \n]
}

# A deck on the schematic's cells alone, without the tile's wiring that the loop
# bench carries, as the prediction in the schematic's form has none
proc ::ortho::compare::without_wiring {text} {
    if {[string first $ortho::loop_wiring::begin $text] < 0} {
        return $text
    }
    return [ortho::loop_wiring::splice $text [ortho::loop_wiring::empty]]
}

# Inner nets of the integrator's cells as the extracted tile labels them in its
# top cell: xdut.xota.tail is xdut.xota_tail
proc ::ortho::compare::tile_names {text} {
    regsub -all {(xdut\.x[a-z0-9]+)\.} $text {\1_} text
    return $text
}

# The prediction of a sizing under the load that the schematic holds: without
# the wiring allowances, which no bench draws
proc ::ortho::compare::prediction {design} {
    if {![dict exists $design predicted_schematic] || [dict size [dict get $design predicted_schematic]] == 0} {
        error "the sizing holds no prediction without the wiring allowances (ortho-sizer size integrator writes predicted_schematic)"
    }
    return [dict get $design predicted_schematic]
}

# Ratio of simulated to predicted, and whether it lies within the factor either way
proc ::ortho::compare::within {predicted simulated {limit ""}} {
    variable factor
    if {$limit eq ""} {
        set limit $factor
    }
    foreach value [list $predicted $simulated] {
        if {![ortho::runs::finite $value] || $value <= 0} {
            error "'$value' is not a positive figure to compare"
        }
    }
    set ratio [expr {double($simulated) / $predicted}]
    return [list $ratio [expr {$ratio <= $limit && $ratio >= 1.0 / $limit}]]
}

# Non-dominant pole from a loop's margin at its crossover: with one dominant pole
# far below, the margin is 90 degrees less atan(crossover / pole).
proc ::ortho::compare::pole {crossover margin} {
    set lag [expr {90.0 - $margin}]
    if {$lag <= 0.5 || $lag >= 89.5} {
        error "a margin of $margin deg at the crossover does not place a second pole"
    }
    return [expr {$crossover / tan($lag * acos(-1.0) / 180.0)}]
}

# Difference of simulated and predicted degrees, and whether it lies within the limit
proc ::ortho::compare::near {predicted simulated} {
    variable degrees
    foreach value [list $predicted $simulated] {
        if {![ortho::runs::finite $value]} {
            error "'$value' is not a figure to compare"
        }
    }
    set difference [expr {double($simulated) - $predicted}]
    return [list $difference [expr {abs($difference) <= $degrees}]]
}

# Factor that a figure is held to
proc ::ortho::compare::limit_of {figure} {
    variable factor
    variable pole_factor
    return [expr {$figure eq "second_pole_hz" ? $pole_factor : $factor}]
}

# Runs the op, openloop and loop benches at every corner and compares them with
# the prediction. Returns one row per corner and figure:
# {corner figure predicted simulated ratio pass}, with a seventh element deg where
# the ratio is a difference in degrees. replaced: cells whose extracted netlist
# comes first in netlists, so that every run's log must show its schematic ignored.
proc ::ortho::compare::run {predicted limits_path benches netlists runs jobs {replaced {}}} {
    variable loop_states
    variable pole_factor
    set corners [ortho::limits::corners $limits_path]
    set folders {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach bench {op openloop loop} {
            set folder [file join $runs $name $bench]
            set text [deck [file join $benches $bench.sp] $corner $netlists]
            if {[llength $replaced] == 0} {
                set text [without_wiring $text]
            }
            if {"integrator" in $replaced} {
                set text [tile_names $text]
            }
            ortho::runs::prepare $folder $text
            lappend folders $folder
        }

        # SWING POINTS
        # openloop with its DC loop holding the output at each predicted swing point
        if {![dict exists $predicted $name swing_vd] || ![dict exists $predicted $name swing_vdd]} {
            error "the sizing gives no swing points at corner $name"
        }
        set index 0
        foreach vd [dict get $predicted $name swing_vd] {
            set folder [file join $runs $name swing$index]
            ortho::runs::prepare $folder [deck [file join $benches openloop.sp] $corner $netlists \
                [dict get $predicted $name swing_vdd] [dict create vd_dc $vd]]
            lappend folders $folder
            incr index
        }
    }
    ortho::runs::run_or_fail $folders $jobs "bench"
    foreach folder $folders {
        set log [ortho::params::read_text [file join $folder run.log] "run log"]
        foreach cell $replaced {
            if {![regexp "redefinition of \\.subckt $cell, ignored" $log]} {
                error "[file join $folder run.log]: the schematic of $cell was not replaced by its extracted netlist"
            }
        }
    }

    set result {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $predicted $name]} {
            error "the sizing predicts nothing at corner $name"
        }
        set expected [dict get $predicted $name]
        set op [ortho::runs::figures [file join $runs $name op]]
        set loop [ortho::runs::figures [file join $runs $name openloop]]
        foreach {figures key} [list $op supply_current_ma $loop gain_db] {
            if {![dict exists $figures $key]} {
                error "the $name run printed no $key"
            }
        }
        set gain [dict get $loop gain_db]
        set supply [dict get $op supply_current_ma]
        lassign [within [expr {1e3 * [dict get $expected supply_current]}] $supply] ratio pass
        lappend result [list $name supply_current_ma [expr {1e3 * [dict get $expected supply_current]}] $supply $ratio $pass]
        set predicted_gain [expr {10 ** ([dict get $expected gain_db] / 20.0)}]
        lassign [within $predicted_gain [expr {10 ** ($gain / 20.0)}]] ratio pass
        lappend result [list $name gain_db [dict get $expected gain_db] $gain $ratio $pass]

        set index 0
        foreach vd [dict get $expected swing_vd] gain_db [dict get $expected swing_gain_db] {
            set swing [ortho::runs::figures [file join $runs $name swing$index]]
            foreach key {gain_db output_vd_v} {
                if {![dict exists $swing $key]} {
                    error "the $name swing run at Vd $vd V printed no $key"
                }
            }
            if {abs([dict get $swing output_vd_v] - $vd) > 0.01} {
                error "the $name swing run held Vd at [dict get $swing output_vd_v] V, not $vd V"
            }
            lassign [within [expr {10 ** ($gain_db / 20.0)}] [expr {10 ** ([dict get $swing gain_db] / 20.0)}]] ratio pass
            lappend result [list $name [format "gain_db@%+.2fV" $vd] $gain_db [dict get $swing gain_db] $ratio $pass]
            incr index
        }

        # LOOP STATES
        # Crossovers within the factor, margins within the degrees; the non-dominant
        # pole is placed from the hold margin the same way for both.
        set margins [ortho::margin::states [file join $runs $name loop] [dict keys $loop_states]]
        dict for {state model} $loop_states {
            foreach mode {dm cm} {
                foreach key [list pm_${mode}_$model ugf_${mode}_$model] {
                    if {![dict exists $expected $key]} {
                        error "the sizing predicts no $key at corner $name"
                    }
                }
                set margin [dict get $margins $mode $state pm_deg]
                lassign [near [dict get $expected pm_${mode}_$model] $margin] difference pass
                lappend result [list $name pm_${mode}_$state [dict get $expected pm_${mode}_$model] $margin $difference $pass deg]
                set crossover [dict get $margins $mode $state crossover_hz]
                lassign [within [dict get $expected ugf_${mode}_$model] $crossover] ratio pass
                lappend result [list $name ugf_${mode}_$state [dict get $expected ugf_${mode}_$model] $crossover $ratio $pass]
            }
        }
        set predicted_pole [pole [dict get $expected ugf_dm_hold] [dict get $expected pm_dm_hold]]
        set simulated_pole [pole [dict get $margins dm hold_zero crossover_hz] [dict get $margins dm hold_zero pm_deg]]
        lassign [within $predicted_pole $simulated_pole $pole_factor] ratio pass
        lappend result [list $name second_pole_hz $predicted_pole $simulated_pole $ratio $pass]
    }
    return $result
}

proc ::ortho::compare::report {rows} {
    variable degrees
    set lines [list [format "%-8s %-24s %12s %12s %9s  %s" corner figure predicted simulated "ratio/deg" verdict]]
    foreach row $rows {
        lassign $row corner figure expected simulated ratio pass unit
        set within [expr {$unit eq "deg" ? "within [format %g $degrees] deg" : "within [format %g [limit_of $figure]]"}]
        lappend lines [format "%-8s %-24s %12.4g %12.4g %9.3f  %s" $corner $figure $expected $simulated $ratio \
            [expr {$pass ? $within : "MISS"}]]
    }
    return [join $lines \n]
}

# EXTRACTION SHIFT
# Shift of a figure from the schematic to the extracted netlist: {difference D}
# for gains in dB and margins in degrees, {ratio R} for currents and frequencies
proc ::ortho::compare::shift {figure schematic extracted} {
    foreach value [list $schematic $extracted] {
        if {![ortho::params::decimal $value]} {
            error "$figure: '$value' is not a number"
        }
    }
    if {[string match gain_db* $figure] || [string match pm_* $figure]} {
        return [list difference [expr {$extracted - $schematic}]]
    }
    if {$schematic == 0} {
        error "$figure: no ratio to a schematic figure of 0"
    }
    return [list ratio [expr {$extracted / $schematic}]]
}

# Least margin of a kind (dm or cm) over the loop states of one corner, from
# the rows of run: {value state}
proc ::ortho::compare::least_margin {rows corner kind} {
    set least ""
    foreach row $rows {
        lassign $row name figure predicted simulated
        if {$name ne $corner || ![string match "pm_${kind}_*" $figure]} continue
        if {$least eq "" || $simulated < [lindex $least 0]} {
            set least [list $simulated [string range $figure [string length "pm_${kind}_"] end]]
        }
    }
    if {$least eq ""} {
        error "no $kind margin at $corner"
    }
    return $least
}

# Resistors and capacitors of extracted netlists, as words for a table
proc ::ortho::compare::parasitics {paths} {
    set resistors 0
    set capacitors 0
    foreach path $paths {
        foreach line [split [ortho::params::read_text $path "extracted netlist"] \n] {
            switch -regexp -- $line {
                {^[Rr]} {incr resistors}
                {^[Cc]} {incr capacitors}
            }
        }
    }
    return "$resistors resistors and $capacitors capacitors"
}

# EXTRACTED CF
# Each Cf of a cf_array netlist by simulation: the AC current that 1 V on one
# top plate drives into its own bottom plate, every other port at ground, so
# that the plates' capacitance to the rest of the array stays out
proc ::ortho::compare::cf_deck {netlist {frequency 1e6}} {
    if {![file exists $netlist]} {
        error "cf_array netlist $netlist does not exist (signoff extract writes it)"
    }
    set text [ortho::params::read_text $netlist "cf_array netlist"]
    if {![regexp -nocase -line {^\.subckt\s+cf_array\s+(.*)$} $text -> ports]} {
        error "$netlist holds no cf_array subcircuit"
    }
    if {[string trim $ports] ne "top_a bottom_a top_b bottom_b"} {
        error "$netlist: cf_array's ports are '[string trim $ports]', not top_a bottom_a top_b bottom_b"
    }
    return [join [list \
        "* cf_array between its plates, written by ortho-sizer" \
        ".lib cornerCAP.lib cap_typ" \
        ".include [file normalize $netlist]" \
        "XCF top_a bottom_a top_b bottom_b cf_array" \
        "VTA top_a 0 dc 0 ac 1" \
        "VBA bottom_a 0 dc 0" \
        "VTB top_b 0 dc 0 ac 0" \
        "VBB bottom_b 0 dc 0" \
        ".control" \
        "ac lin 1 $frequency $frequency" \
        "let cf_a = mag(i(vba)) / (2 * pi * $frequency)" \
        "print cf_a" \
        "alter vta ac = 0" \
        "alter vtb ac = 1" \
        "ac lin 1 $frequency $frequency" \
        "let cf_b = mag(i(vbb)) / (2 * pi * $frequency)" \
        "print cf_b" \
        ".endc" \
        ".end"] \n]
}

# Both Cf of a cf_array netlist (F): {a A b B}
proc ::ortho::compare::measure_cf {netlist folder} {
    ortho::runs::prepare $folder [cf_deck $netlist]
    ortho::runs::run_or_fail [list $folder] 1 "cf_array run"
    set figures [ortho::runs::figures $folder]
    set result [dict create]
    foreach side {a b} {
        if {![dict exists $figures cf_$side]} {
            error "[file join $folder run.log]: no cf_$side printed"
        }
        set value [dict get $figures cf_$side]
        if {$value <= 0} {
            error "[file join $folder run.log]: cf_$side = $value is not a capacitance"
        }
        dict set result $side $value
    }
    return $result
}

# Each measured Cf against the hand value of its units, the kit's area and
# edge terms: {side ratio pass ...}, pass within tolerance either way
proc ::ortho::compare::cf_against_hand {measured units side {tolerance 0.02}} {
    if {![string is entier -strict $units] || $units < 1} {
        error "unit count '$units' is not a positive whole number"
    }
    set hand [expr {$units * [ortho::cf_layout::unit_cap $side]}]
    set result {}
    foreach name {a b} {
        if {![dict exists $measured $name]} {
            error "no measured Cf of side $name"
        }
        set ratio [expr {[dict get $measured $name] / $hand}]
        lappend result $name $ratio [expr {abs($ratio - 1.0) <= $tolerance}]
    }
    return $result
}

# Where a report's runs come from: "at commit C", with the files other than the
# notes that differ from it, since changes to the notes alone leave the runs as committed
proc ::ortho::compare::run_note {root} {
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set changed {}
    foreach line [split [exec git -C $root status --porcelain --untracked-files=no] \n] {
        set path [string range $line 3 end]
        if {$path ne "" && ![string match doc/* $path]} {
            lappend changed $path
        }
    }
    set dirty [expr {[llength $changed] ? " with changes to [join $changed {, }] not yet committed" : ""}]
    return "at commit $commit$dirty"
}
