package provide ortho::integrator 1.0
package require ortho::sizer
package require ortho::lookup
package require ortho::tables
package require ortho::margin
package require ortho::ota
package require ortho::pair
package require ortho::runs
package require ortho::cf_layout
package require ortho::switch_layout
package require ortho::tile_layout

namespace eval ::ortho::integrator {
    namespace export parts cells states

    variable ports {
        {vdd inout} {vss inout} {in_p in} {in_n in} {out_p out} {out_n out} {vocm in} {ibias inout}
        {vrst_p in} {vrst_n in} {rst in} {trk in} {cm1 in} {cm2 in}
    }

    # Loop states: phase, cm1 and cm2 levels. Integrate and hold keep cm1 high.
    variable states {
        reset_cm1 {phase reset cm1 1 cm2 0}
        reset_gap {phase reset cm1 0 cm2 0}
        reset_cm2 {phase reset cm1 0 cm2 1}
        integrate {phase integrate cm1 1 cm2 0}
        hold      {phase hold cm1 1 cm2 0}
    }

    # Shortest kit gates, um
    variable least_l {sg13_hv_nmos 0.45 sg13_hv_pmos 0.4}

    # Frequencies of the model's loop gains: 40 a decade, 10 Hz to 10 GHz
    variable frequencies {}
    for {set step 0} {$step <= 360} {incr step} {
        lappend frequencies [expr {10.0 * 10 ** ($step / 40.0)}]
    }
}

# SWITCHES
# On-resistance of one 2 um finger from its table at VDS = 10 mV
proc ::ortho::integrator::finger_ron {device corner l vgs vsb} {
    set path [ortho::lookup::table_path $ortho::sizer::tables_folder $device $corner]
    set at [ortho::lookup::at $path $l 0.01 $vsb [ortho::tables::finger_width] vgs $vgs]
    return [expr {1.0 / [dict get $at gds]}]
}

# Gate drive of each switch at one corner: {device vgs vsb}, magnitudes for PMOS.
# The input, feedback, track and dump switches pass the common mode, the
# pre-charge switches the reset levels, the refresh switches vocm and the gate level.
proc ::ortho::integrator::drives {spec corner gate_level} {
    set vdd [dict get $corner vdd]
    set vocm [expr {[dict get $spec vocm_fraction] * $vdd}]
    set vicm [expr {[dict get $spec vicm_fraction] * $vdd}]
    set offset [expr {-[dict get $spec zero_vd] / 2.0}]
    set low [expr {$vocm - $offset}]
    set high [expr {$vocm + $offset}]
    return [dict create \
        input        [list sg13_hv_nmos [expr {$vdd - $vicm}] $vicm] \
        feedback     [list sg13_hv_nmos [expr {$vdd - $vocm}] $vocm] \
        track        [list sg13_hv_nmos [expr {$vdd - $vicm}] $vicm] \
        dump         [list sg13_hv_nmos [expr {$vdd - $vocm}] $vocm] \
        preset_low   [list sg13_hv_nmos [expr {$vdd - $low}] $low] \
        preset_high  [list sg13_hv_pmos $high [expr {$vdd - $high}]] \
        refresh_out  [list sg13_hv_nmos [expr {$vdd - $vocm}] $vocm] \
        refresh_gate [list sg13_hv_nmos [expr {$vdd - $gate_level}] $gate_level]]
}

# NETWORK MODEL
# Complex numbers as {re im}
proc ::ortho::integrator::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::ortho::integrator::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "singular node matrix"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc ::ortho::integrator::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Admittance of one branch at angular frequency w: {c C}, {g G} or {rc R C} (in series)
proc ::ortho::integrator::admittance {branch w} {
    lassign $branch kind first second
    switch -- $kind {
        c {return [list 0.0 [expr {$w * $first}]]}
        g {return [list $first 0.0]}
        rc {return [cdiv {1.0 0.0} [list $first [expr {-1.0 / ($w * $second)}]]]}
    }
    error "unknown branch kind '$kind'"
}

# Node voltages for a unit current into the first node. branches: {node node
# branch}, node 0 being ground.
proc ::ortho::integrator::solve {nodes branches w} {
    set count [llength $nodes]
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column <= $count} {incr column} {
            set matrix($row,$column) {0.0 0.0}
        }
    }
    set matrix(0,$count) {1.0 0.0}
    foreach item $branches {
        lassign $item from to branch
        set y [admittance $branch $w]
        set i [expr {$from eq "0" ? -1 : [lsearch -exact $nodes $from]}]
        set j [expr {$to eq "0" ? -1 : [lsearch -exact $nodes $to]}]
        foreach {a b} [list $i $j $j $i] {
            if {$a < 0} continue
            lassign $matrix($a,$a) re im
            set matrix($a,$a) [list [expr {$re + [lindex $y 0]}] [expr {$im + [lindex $y 1]}]]
            if {$b >= 0} {
                lassign $matrix($a,$b) re im
                set matrix($a,$b) [list [expr {$re - [lindex $y 0]}] [expr {$im - [lindex $y 1]}]]
            }
        }
    }

    # Gaussian elimination; every node touches ground through a capacitance, so
    # the diagonal never vanishes at a positive frequency.
    for {set pivot 0} {$pivot < $count} {incr pivot} {
        for {set row [expr {$pivot + 1}]} {$row < $count} {incr row} {
            set factor [cdiv $matrix($row,$pivot) $matrix($pivot,$pivot)]
            for {set column $pivot} {$column <= $count} {incr column} {
                set matrix($row,$column) [csub $matrix($row,$column) [cmul $factor $matrix($pivot,$column)]]
            }
        }
    }
    set result {}
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum $matrix($row,$count)
        for {set column [expr {$row + 1}]} {$column < $count} {incr column} {
            set sum [csub $sum [cmul $matrix($row,$column) [dict get $result [lindex $nodes $column]]]]
        }
        dict set result [lindex $nodes $row] [cdiv $sum $matrix($row,$row)]
    }
    return $result
}

# Return ratio {frequency re im} of a loop closed by a transconductance gm from
# node control into node out, delayed by one pole (Hz)
proc ::ortho::integrator::return_ratio {nodes branches control gm pole} {
    variable frequencies
    set points {}
    foreach f $frequencies {
        set w [expr {2 * acos(-1.0) * $f}]
        set voltage [dict get [solve $nodes $branches $w] $control]
        set delay [cdiv {1.0 0.0} [list 1.0 [expr {$f / $pole}]]]
        lassign [cmul [cmul $voltage $delay] [list $gm 0.0]] re im
        lappend points [list $f $re $im]
    }
    return $points
}

# Branches of the DM and CM half circuits of one state. Nodes: out (OTA output),
# vg (virtual ground), amp (OTA input), gate (CMFB gates, CM only).
proc ::ortho::integrator::half_circuit {mode state loads} {
    dict with loads {}
    set phase [dict get $state phase]
    set cm2 [dict get $state cm2]
    set branches [list [list out 0 [list c $out_cap]] [list out 0 [list g [expr {1.0 / $rout}]]] \
        [list out vg [list c $cf]] [list vg 0 [list c $vg_cap]]]
    if {$mode eq "dm"} {
        lappend branches [list out 0 [list c [expr {$sense + ($cm2 ? $refresh : 0.0)}]]]
        lappend branches [list amp 0 [list c $input_cap]]
    } else {
        lappend branches [list out gate [list c [expr {$sense + ($cm2 ? $refresh : 0.0)}]]]
        lappend branches [list gate 0 [list c $gate_cap]]
        lappend branches [list amp 0 [list c $input_cm_cap]]
    }
    switch -- $phase {
        reset {
            lappend branches [list vg 0 [list g [expr {1.0 / $ron_preset}]]]
            lappend branches [list out amp [list g [expr {1.0 / $ron_feedback}]]]
        }
        integrate {
            lappend branches [list vg amp [list g [expr {1.0 / $ron_input}]]]
            lappend branches [list vg 0 [list rc $ron_track $csrc]]
        }
        hold {
            lappend branches [list vg amp [list g [expr {1.0 / $ron_input}]]]
        }
    }
    set nodes [expr {$mode eq "dm" ? {out vg amp} : {out vg amp gate}}]
    return [list $nodes $branches]
}

# PART SIZING
proc ::ortho::integrator::mim {side} {
    return [ortho::cf_layout::unit_cap $side]
}

# Figures of one corner that the OTA sizing left: node loads, the CMFB gates
proc ::ortho::integrator::corner_loads {design spec figures corner} {
    set devices [dict get $figures devices]
    set pair [dict get $devices pair]
    set cascn [dict get $devices cascn]
    set cascp [dict get $devices cascp]
    set sink [dict get $devices sink]
    set share [expr {double([dict get $design cmfb_fingers]) / [dict get $design roles sink fingers]}]
    set factor [dict get {typ 1.0 bcs 0.9 wcs 1.1} [dict get $corner cap]]
    return [dict create \
        gm1 [dict get $pair gm] \
        gm_cmfb [expr {[dict get $sink gm] * $share}] \
        pole [dict get $figures fold_pole_hz] \
        rout [dict get $figures rout] \
        out_cap [expr {[dict get $corner cload] + [ortho::sizer::output_extra $spec] + [dict get $cascn cdb]
            + [dict get $cascn cgd] + [dict get $cascp cdb] + [dict get $cascp cgd]}] \
        input_cap [dict get $pair cgg] \
        input_cm_cap [dict get $pair cgd] \
        gate_cap [expr {[dict get $sink cgg] * $share}] \
        cf [expr {[dict get $spec cf] * $factor}] \
        csrc [dict get $corner csrc] \
        factor $factor]
}

# Fingers of each switch, the SC-CMFB capacitors and the Cf units of a sized OTA,
# with the loop margins of every state and the reset residue at every corner.
# sets: {{figures corner} ...} of the OTA sizing. A design that holds its parts
# already is judged with them at the corners of sets.
proc ::ortho::integrator::parts {design spec limits sets} {
    variable least_l
    if {[dict exists $design parts]} {
        set parts [dict get $design parts]
        return [dict merge [assess $design $spec $limits $sets $parts] [dict create parts $parts]]
    }
    set bounds [dict get $limits bounds]

    # CF UNITS
    # The unit count is a design choice; the side and the arrangement are the array's least area.
    set array [ortho::cf_layout::choose [dict get $spec cf_units] [dict get $spec cf]]

    # SENSING AND REFRESH CAPACITORS
    # The gate share grows with the CMFB fingers; the largest over the corners sets the divider.
    set gate_cap 0.0
    foreach item $sets {
        lassign $item figures corner
        set loads [corner_loads $design $spec $figures $corner]
        set gate_cap [expr {max($gate_cap, [dict get $loads gate_cap])}]
    }
    set sense_side [sensing_side [dict get $spec cmfb_cap_sides] $gate_cap [dict get $spec cmfb_divider]]
    set sense [mim $sense_side]

    # INPUT AND FEEDBACK SWITCHES
    # The input switch's pole, with the OTA's input capacitance, lies switch_ratio
    # times above the hold crossover at every corner. The feedback switch takes
    # the same fingers.
    set gate_level [gate_level $design $spec]
    set per_finger [switch_resistances $spec $sets $gate_level]
    set needs {}
    foreach item $sets {
        lassign $item figures corner
        set loads [corner_loads $design $spec $figures $corner]
        set cf [dict get $loads cf]
        set cin [expr {[dict get $loads input_cap] + [dict get $spec cvg_extra]}]
        set beta [expr {$cf / ($cf + $cin)}]
        set load [expr {[dict get $loads out_cap] + $sense + $cf * $cin / ($cf + $cin)}]
        set crossover [expr {[dict get $loads gm1] * $beta / $load}]
        set ron [dict get $per_finger [dict get $corner name] input]
        lappend needs [list $crossover $ron [dict get $loads input_cap]]
    }
    set input [input_fingers $needs [dict get $spec switch_ratio]]

    # PRE-CHARGE SWITCHES
    # The OTA slews Cf by qfs at its output current, then settles through the
    # pre-charge switch and its own output resistance. The output common mode is
    # still settling when the switches open, and its current through Cf leaves
    # each virtual ground off its reference by the switch's resistance, so the
    # PMOS side takes the fingers that match the NMOS side's resistance.
    set limit [residue_limit $spec $bounds]
    set available [available $design]
    set by_name [dict create]
    foreach item $sets {
        dict set by_name [dict get [lindex $item 1] name] $item
    }
    set residue_at [list apply {{design spec available sense by_name name ron} {
        lassign [dict get $by_name $name] figures corner
        ortho::integrator::residue $design $spec $figures $corner $ron $available $sense
    }} $design $spec $available $sense $by_name]
    set preset [preset_fingers $per_finger $residue_at $limit [dict get $spec preset_match]]

    set fingers [dict create input $input feedback $input track 1 dump 1 \
        preset_low [lindex $preset 0] preset_high [lindex $preset 1] refresh_out 1 refresh_gate 1]
    set parts [dict create \
        cf $array \
        cmfb [dict create sense $sense_side refresh $sense_side] \
        switches [dict map {switch count} $fingers {
            set device [lindex [dict get [drives $spec [lindex $sets 0 1] $gate_level] $switch] 0]
            dict create device $device l [dict get $least_l $device] fingers $count
        }] \
        delay_l [dict get $spec delay_l]]
    return [dict merge [assess $design $spec $limits $sets $parts] [dict create parts $parts]]
}

# Loop margins of every state and the reset residue of sized parts at the
# corners of sets, their rows, and the same figures as the schematic holds them
# for the comparison with its simulation: no wiring allowances, and the gate
# capacitances of the kit's pre_layout=1 fingers. Returns {rows figures schematic}.
proc ::ortho::integrator::assess {design spec limits sets parts} {
    set bounds [dict get $limits bounds]
    set margins [dict get $spec margins]
    set fingers [dict map {switch item} [dict get $parts switches] {dict get $item fingers}]
    set sense [mim [dict get $parts cmfb sense]]
    set available [available $design]
    set per_finger [switch_resistances $spec $sets [gate_level $design $spec]]

    # LOOP MARGINS OF EVERY STATE
    set figures_by_corner [loop_figures $design $spec $sets $per_finger $fingers $sense $available]

    # SCHEMATIC FORM
    set bare [dict merge $spec [dict create cvg_extra 0.0 cout_extra 0.0 shield_area_cap 0.0]]
    set bare_sets {}
    foreach item $sets {
        set corner [lindex $item 1]
        set figures [ortho::sizer::corner_figures $design $bare $corner schematic]
        if {[lindex $figures 0] eq "fail"} {
            error "in the schematic's form at [dict get $corner name]: [lindex $figures 1]"
        }
        lappend bare_sets [list $figures $corner]
    }
    set loops [loop_figures $design $bare $bare_sets $per_finger $fingers $sense $available]
    set schematic [dict create]
    foreach item $bare_sets {
        lassign $item figures corner
        set name [dict get $corner name]
        dict set schematic $name [dict merge [dict remove $figures devices corner] [dict get $loops $name] \
            [charge_figures $spec $parts $figures $corner]]
    }

    # ROWS
    set rows {}
    foreach {row key} {diff_phase_margin diff_pm_deg cm_phase_margin cm_pm_deg} {
        set values [lmap {name result} $figures_by_corner {dict get $result $key}]
        set need [expr {[dict get $bounds $row min] + [dict get $margins $row]}]
        lappend rows [ortho::sizer::worst_row $row $values min $need]
    }
    set values [lmap {name result} $figures_by_corner {dict get $result residue_uv}]
    lappend rows [ortho::sizer::worst_row reset_residue $values max [expr {[residue_limit $spec $bounds] * 1e6}]]

    # TILE
    set area [dict get [ortho::tile_layout::plan [tile_cells $design $parts]] area]
    lappend rows [ortho::sizer::worst_row area [list $area] max \
        [expr {[dict get $bounds area max] * (1 - [dict get $margins area])}]]
    return [dict create rows $rows figures $figures_by_corner schematic $schematic area $area]
}

# Charge gain of the drawn Cf units at the corner's cap, less the error of the
# OTA's finite gain in integrate, and the zero level that the pre-charge sets
proc ::ortho::integrator::charge_figures {spec parts figures corner} {
    set factor [dict get {typ 1.0 bcs 0.9 wcs 1.1} [dict get $corner cap]]
    set cf [expr {[dict get $parts cf units] * [mim [dict get $parts cf side]] * $factor}]
    set beta [expr {$cf / ($cf + [dict get $corner csrc] + [dict get $figures cin])}]
    set loop [expr {10 ** ([dict get $figures gain_db] / 20.0) * $beta}]
    return [dict create charge_gain_mv_per_pc [expr {2e-9 / $cf * $loop / (1.0 + $loop)}] \
        zero_vd_v [dict get $spec zero_vd]]
}

# Largest full-scale residue after treset (V)
proc ::ortho::integrator::residue_limit {spec bounds} {
    return [expr {[dict get $spec reset_residue] * [dict get $bounds nonlinearity max] / 100.0 * 2.0}]
}

# Output current of one side in slewing
proc ::ortho::integrator::available {design} {
    return [expr {min([dict get $design currents tail] / 2.0, [dict get $design currents branch])}]
}

# Gate voltage of the reference diode, which the refresh switch passes to the CMFB gates
proc ::ortho::integrator::gate_level {design spec} {
    return [dict get [ortho::sizer::device sg13_hv_nmos tt \
        [dict get $design bias devices ref l] [dict get $design bias devices ref fingers] \
        [dict get $spec ibias] 0.9 0] vgs]
}

# Resistance of one finger of each switch at each corner of sets
proc ::ortho::integrator::switch_resistances {spec sets gate_level} {
    variable least_l
    set per_finger [dict create]
    foreach item $sets {
        set corner [lindex $item 1]
        set name [dict get $corner name]
        set table [ortho::sizer::table_of $corner]
        dict for {switch drive} [drives $spec $corner $gate_level] {
            lassign $drive device vgs vsb
            dict set per_finger $name $switch [finger_ron $device $table [dict get $least_l $device] $vgs $vsb]
        }
    }
    return $per_finger
}

# Loop margins and crossovers of every state, the reset residue and the CMFB
# dividers at each corner of sets, with the parts' fingers and capacitors
proc ::ortho::integrator::loop_figures {design spec sets per_finger fingers sense available} {
    variable states
    set figures_by_corner [dict create]
    foreach item $sets {
        lassign $item figures corner
        set name [dict get $corner name]
        set loads [corner_loads $design $spec $figures $corner]
        set ron [dict create]
        foreach switch {input feedback track preset_low preset_high} {
            dict set ron $switch [expr {[dict get $per_finger $name $switch] / [dict get $fingers $switch]}]
        }
        set junction [switch_junctions [ortho::sizer::table_of $corner] $fingers]
        dict set loads ron_input [dict get $ron input]
        dict set loads ron_feedback [dict get $ron feedback]
        dict set loads ron_track [dict get $ron track]
        # The DM half sees the NMOS pre-charge switch on one side and the PMOS one on the other.
        dict set loads ron_preset [expr {([dict get $ron preset_low] + [dict get $ron preset_high]) / 2.0}]
        dict set loads sense $sense
        dict set loads refresh $sense
        dict set loads vg_cap [expr {[dict get $spec cvg_extra] + [dict get $junction vg]}]
        dict set loads input_cap [expr {[dict get $loads input_cap] + [dict get $junction amp]}]
        dict set loads input_cm_cap [expr {[dict get $loads input_cm_cap] + [dict get $junction amp]}]
        dict set loads out_cap [expr {[dict get $loads out_cap] + [dict get $junction out]}]
        dict set loads gate_cap [expr {[dict get $loads gate_cap] + [dict get $junction gate]}]

        set result [dict create]
        foreach mode {dm cm} {
            set state_margins [dict create]
            dict for {state_name state} $states {
                lassign [half_circuit $mode $state $loads] nodes branches
                if {$mode eq "dm"} {
                    set points [return_ratio $nodes $branches amp [dict get $loads gm1] [dict get $loads pole]]
                } else {
                    set points [return_ratio $nodes $branches gate [dict get $loads gm_cmfb] [dict get $loads pole]]
                }
                if {[catch {ortho::margin::margin $points} margin]} {
                    error "$mode loop in $state_name at $name: $margin"
                }
                dict set result pm_${mode}_$state_name [dict get $margin pm_deg]
                dict set result ugf_${mode}_$state_name [dict get $margin crossover_hz]
                dict set state_margins $state_name $margin
            }
            set least [ortho::margin::least $state_margins]
            dict set result ${mode}_state [dict get $least state]
            dict set result [expr {$mode eq "dm" ? "diff_pm_deg" : "cm_pm_deg"}] [dict get $least pm_deg]
        }
        set ron_worst [expr {max([dict get $ron preset_low], [dict get $ron preset_high])}]
        dict set result residue_uv [expr {1e6 * [residue $design $spec $figures $corner $ron_worst $available $sense]}]
        dict set result preset_mismatch [mismatch [dict get $ron preset_low] [dict get $ron preset_high]]
        dict set result divider_hold [expr {$sense / ($sense + [dict get $loads gate_cap])}]
        dict set result divider_refresh [expr {2.0 * $sense / (2.0 * $sense + [dict get $loads gate_cap])}]
        dict set result ron [dict map {switch value} $ron {set value}]
        dict set figures_by_corner $name $result
    }

    return $figures_by_corner
}

# Pre-charge fingers {nmos pmos}: the least NMOS fingers to vrst_p, with the PMOS
# fingers to vrst_n that match their resistance at tt, whose residue stays at or
# under limit at every corner and whose resistances differ by at most match.
# per_finger: {corner {preset_low ohm preset_high ohm ...} ...} for one finger;
# residue: a command called with a corner's name and the larger resistance.
proc ::ortho::integrator::preset_fingers {per_finger residue limit match {most 64}} {
    if {![dict exists $per_finger tt]} {
        error "no tt corner to match the pre-charge switches at"
    }
    dict for {name ohms} $per_finger {
        foreach switch {preset_low preset_high} {
            if {![dict exists $ohms $switch]} {
                error "corner $name has no $switch resistance"
            }
            set value [dict get $ohms $switch]
            if {![ortho::runs::finite $value] || $value <= 0} {
                error "corner $name: $switch resistance '$value' is not a positive number"
            }
        }
    }
    for {set low 1} {$low <= $most} {incr low} {
        set high [matched_fingers [dict get $per_finger tt preset_low] [dict get $per_finger tt preset_high] $low]
        set worst 0.0
        set spread 0.0
        dict for {name ohms} $per_finger {
            set pair [list [expr {[dict get $ohms preset_low] / $low}] [expr {[dict get $ohms preset_high] / $high}]]
            set worst [expr {max($worst, [{*}$residue $name [tcl::mathfunc::max {*}$pair]])}]
            set spread [expr {max($spread, [mismatch {*}$pair])}]
        }
        if {$worst <= $limit && $spread <= $match} {
            return [list $low $high]
        }
    }
    error "no pre-charge switches of up to $most NMOS fingers leave a reset residue under [format %.3g [expr {$limit * 1e6}]] uV with resistances within $match of each other"
}

# Least square side whose capacitor gives the divider against the gate capacitance
proc ::ortho::integrator::sensing_side {sides gate divider} {
    foreach side [lsort -real $sides] {
        set cap [mim $side]
        if {$cap / ($cap + $gate) >= $divider} {
            return $side
        }
    }
    error "no sensing capacitor of the sides tried gives the CMFB divider $divider against [format %.0f [expr {$gate * 1e15}]] fF of gates"
}

# Fingers that put the input switch's pole ratio times above the crossover at
# every corner. needs: {crossover_rad_per_s finger_ohm input_farad} for each corner.
proc ::ortho::integrator::input_fingers {needs ratio} {
    if {[llength $needs] == 0} {
        error "no corner to size the input switch at"
    }
    set fingers 1
    foreach need $needs {
        lassign $need crossover ron cin
        set fingers [expr {max($fingers, int(ceil($ratio * $crossover * $ron * $cin - 1e-9)))}]
    }
    return $fingers
}

# Drain and source junctions the switches hang on each node, one finger's table value
# near mid-rail
proc ::ortho::integrator::switch_junctions {corner fingers} {
    set nmos [dict get [ortho::lookup::at [ortho::lookup::table_path $ortho::sizer::tables_folder sg13_hv_nmos $corner] \
        0.45 0.01 1.5 [ortho::tables::finger_width] vgs 1.8] cdb]
    dict with fingers {}
    return [dict create \
        vg [expr {$nmos * ($track + $input + $preset_low)}] \
        amp [expr {$nmos * ($input + $feedback)}] \
        out [expr {$nmos * ($feedback + $refresh_out)}] \
        gate [expr {$nmos * $refresh_gate}]]
}

# Fingers of one switch whose resistance matches another's of some fingers
proc ::ortho::integrator::matched_fingers {finger_ohm other_finger_ohm count} {
    return [expr {max(1, int(round($count * double($other_finger_ohm) / $finger_ohm)))}]
}

# Difference of two resistances over the larger
proc ::ortho::integrator::mismatch {first second} {
    if {$first <= 0 || $second <= 0} {
        error "resistances $first and $second are not both positive"
    }
    return [expr {abs($first - $second) / max($first, $second)}]
}

# Differential charge left after treset from a full-scale event (V), through a
# pre-charge switch of resistance ron
proc ::ortho::integrator::residue {design spec figures corner ron available sense} {
    set loads [corner_loads $design $spec $figures $corner]
    set gm1 [dict get $loads gm1]
    set slewing [expr {[dict get $corner qfs] / $available}]
    set settling [expr {[dict get $corner treset] - $slewing - [dict get $spec nonoverlap]}]
    if {$settling <= 0} {
        return 1.0
    }
    set tau [expr {($ron + 1.0 / $gm1) * [dict get $loads cf] + ([dict get $loads out_cap] + $sense) / $gm1}]
    set start [expr {2.0 / [dict get [dict get $figures devices] pair gm_id]}]
    return [expr {2.0 * $start * exp(-$settling / $tau)}]
}

# REPORT
proc ::ortho::integrator::report {result} {
    variable states
    set design [dict get $result design]
    if {![dict exists $design parts]} {
        return ""
    }
    set parts [dict get $design parts]
    set names {}
    set columns {}
    foreach item [dict get $result sets] {
        lappend names [dict get [lindex $item 0] corner]
        lappend columns [lindex $item 0]
    }
    set lines [list [format "%-56s %-8s %s" "loop and reset" unit [join [lmap name $names {format %-18s $name}] ""]]]
    set rows {}
    foreach mode {dm cm} {
        foreach state [dict keys $states] {
            lappend rows [list pm_${mode}_$state "[string toupper $mode] phase margin, $state" deg %.1f 1]
        }
    }
    lappend rows {residue_uv "full-scale residue after treset, differential" uV %.3g 1} \
        {divider_hold "sensing divider, refresh apart and refresh on" "" %.3f 1}
    foreach row $rows {
        lassign $row key label unit pattern scale
        set cells {}
        foreach figures $columns {
            set value [format $pattern [expr {[dict get $figures $key] * $scale}]]
            if {$key eq "divider_hold"} {
                append value " " [format $pattern [dict get $figures divider_refresh]]
            }
            lappend cells [format %-18s $value]
        }
        lappend lines [format "%-56s %-8s %s" $label $unit [join $cells ""]]
    }
    lappend lines "" "switches (fingers of 2 um):"
    dict for {name switch} [dict get $parts switches] {
        lappend lines [format "  %-14s %-13s L %-5s %d" $name [dict get $switch device] [dict get $switch l] [dict get $switch fingers]]
    }
    set sense [dict get $parts cmfb sense]
    set side [dict get $parts cf side]
    lappend lines [format "sensing and refresh capacitors %g um square (%.1f fF); each Cf %d units of %g um (%.3f pF) in %d rows of %d" \
        $sense [expr {[mim $sense] * 1e15}] [dict get $parts cf units] $side \
        [expr {[dict get $parts cf units] * [mim $side] * 1e12}] [dict get $parts cf rows] [dict get $parts cf columns]]

    # CELL AREAS
    set areas [dict merge [dict create ota [dict get $design area_um2]] [cell_areas $parts]]
    lappend lines "" "cell areas as drawn (estimated):"
    set sum 0.0
    dict for {cell area} $areas {
        lappend lines [format "  %-14s %9.0f um2" $cell $area]
        set sum [expr {$sum + $area}]
    }
    lappend lines [format "  %-14s %9.0f um2" "all four" $sum]
    set tile [ortho::tile_layout::plan [tile_cells $design $parts]]
    lappend lines [format "  %-14s %9.0f um2, %.2f x %.2f um, the Cf array over the other three" \
        "integrator" [dict get $tile area] [dict get $tile width] [dict get $tile height]]
    return [join $lines \n]
}

# CELLS
proc ::ortho::integrator::switch_devices {parts name prefix d g s} {
    set switch [dict get $parts switches $name]
    set device [dict get $switch device]
    set bulk [expr {$device eq "sg13_hv_nmos" ? "vss" : "vdd"}]
    return [ortho::ota::fingers $prefix [dict get $switch fingers] $device [dict get $switch l] $d $g $s $bulk]
}

proc ::ortho::integrator::mim_instance {name side plus minus} {
    return [dict create kind cap name $name model cap_cmim plus $plus minus $minus w $side l $side]
}

# Sensing capacitors from each output to the CMFB gates, and a refresh capacitor on
# each side that takes vocm and the ibias level in cm1 and sits across the sensing
# capacitor in cm2. Top plates face the gates.
proc ::ortho::integrator::sc_cmfb_cell {parts} {
    set side [dict get $parts cmfb sense]
    set refresh [dict get $parts cmfb refresh]
    set instances {}
    foreach s {p n} {
        set upper [string toupper $s]
        lappend instances [mim_instance XCS$upper $side vcmfb out_$s]
        lappend instances [mim_instance XCR$upper $refresh gate_$s top_$s]
        lappend instances {*}[switch_devices $parts refresh_out R1T$upper top_$s cm1 vocm]
        lappend instances {*}[switch_devices $parts refresh_gate R1B$upper gate_$s cm1 ibias]
        lappend instances {*}[switch_devices $parts refresh_out R2T$upper top_$s cm2 out_$s]
        lappend instances {*}[switch_devices $parts refresh_gate R2B$upper gate_$s cm2 vcmfb]
    }
    return [dict create cell sc_cmfb instances $instances ports {
        {out_p inout} {out_n inout} {vcmfb out} {vocm in} {ibias in} {cm1 in} {cm2 in} {vss inout}
    }]
}

# Both Cf as repeated unit capacitors, top plates on the virtual grounds
proc ::ortho::integrator::cf_array_cell {parts} {
    set side [dict get $parts cf side]
    set instances {}
    foreach {label top bottom} {A top_a bottom_a B top_b bottom_b} {
        for {set index 1} {$index <= [dict get $parts cf units]} {incr index} {
            lappend instances [mim_instance XCF$label$index $side $top $bottom]
        }
    }
    lappend instances {*}[ortho::cf_layout::dummies [dict get $parts cf]]
    return [dict create cell cf_array instances $instances ports {
        {top_a inout} {bottom_a inout} {top_b inout} {bottom_b inout}
    }]
}

proc ::ortho::integrator::inverter {name input output l} {
    return [list \
        [dict create kind mos name X${name}N model sg13_hv_nmos d $output g $input s vss b vss \
            w [ortho::tables::finger_width] l [expr {max($l, 0.45)}] ng 1] \
        [dict create kind mos name X${name}P model sg13_hv_pmos d $output g $input s vdd b vdd \
            w [ortho::tables::finger_width] l [expr {max($l, 0.4)}] ng 1]]
}

proc ::ortho::integrator::logic_device {name model d g s} {
    set bulk [expr {$model eq "sg13_hv_nmos" ? "vss" : "vdd"}]
    set l [expr {$model eq "sg13_hv_nmos" ? 0.45 : 0.4}]
    return [dict create kind mos name $name model $model d $d g $g s $s b $bulk \
        w [ortho::tables::finger_width] l $l ng 1]
}

# Track, dump, input, feedback and pre-charge switches with the phase logic.
# ron (reset on) rises only after the delayed rst and falls with rst; run (input
# switches on) rises only after the delayed rst has fallen, so the two never overlap.
proc ::ortho::integrator::switches_cell {parts} {
    set n sg13_hv_nmos
    set p sg13_hv_pmos
    set instances {}

    # PHASE LOGIC
    lappend instances {*}[inverter TRKINV trk trk_b 0]
    lappend instances {*}[inverter DLY1 rst rst_b [dict get $parts delay_l]]
    lappend instances {*}[inverter DLY2 rst_b rst_d [dict get $parts delay_l]]
    lappend instances \
        [logic_device XNANDP1 $p ron_b rst vdd] [logic_device XNANDP2 $p ron_b rst_d vdd] \
        [logic_device XNANDN1 $n ron_b rst nand_mid] [logic_device XNANDN2 $n nand_mid rst_d vss]
    lappend instances {*}[inverter RONINV ron_b ron 0]
    lappend instances \
        [logic_device XNORN1 $n run rst vss] [logic_device XNORN2 $n run rst_d vss] \
        [logic_device XNORP1 $p nor_mid rst vdd] [logic_device XNORP2 $p run rst_d nor_mid]

    # SWITCHES
    # The conveyor input goes to the virtual ground in integrate and to vocm otherwise;
    # Cf of out_p hangs on vg_n, which the reset takes to vrst_n.
    foreach {s other low_or_high} {p n low n p high} {
        set upper [string toupper $s]
        lappend instances {*}[switch_devices $parts track TRK$upper vg_$s trk in_$s]
        lappend instances {*}[switch_devices $parts dump DMP$upper in_$s trk_b vocm]
        lappend instances {*}[switch_devices $parts input IN$upper amp_$s run vg_$s]
        lappend instances {*}[switch_devices $parts feedback FB$upper amp_$s ron out_$other]
        set gate [expr {[dict get $parts switches preset_$low_or_high device] eq $n ? "ron" : "ron_b"}]
        lappend instances {*}[switch_devices $parts preset_$low_or_high PRE$upper vg_$s $gate vrst_$s]
    }
    return [dict create cell int_switches instances $instances ports {
        {in_p inout} {in_n inout} {vg_p inout} {vg_n inout} {amp_p inout} {amp_n inout}
        {out_p inout} {out_n inout} {vocm in} {vrst_p in} {vrst_n in} {rst in} {trk in}
        {vdd inout} {vss inout}
    }]
}

proc ::ortho::integrator::integrator_cell {} {
    variable ports
    set instances [list \
        [dict create kind cell name XOTA cell ota pins {
            in_p amp_p in_n amp_n out_p out_p out_n out_n vcmfb vcmfb ibias ibias vdd vdd vss vss}] \
        [dict create kind cell name XCMFB cell sc_cmfb pins {
            out_p out_p out_n out_n vcmfb vcmfb vocm vocm ibias ibias cm1 cm1 cm2 cm2 vss vss}] \
        [dict create kind cell name XCF cell cf_array pins {
            top_a vg_n bottom_a out_p top_b vg_p bottom_b out_n}] \
        [dict create kind cell name XSW cell int_switches pins {
            in_p in_p in_n in_n vg_p vg_p vg_n vg_n amp_p amp_p amp_n amp_n out_p out_p out_n out_n
            vocm vocm vrst_p vrst_p vrst_n vrst_n rst rst trk trk vdd vdd vss vss}]]
    return [dict create cell integrator ports $ports instances $instances]
}

# A switch cell as drawn: its devices and the dummies at the row ends of its
# layout, which LVS compares
proc ::ortho::integrator::drawn {cell} {
    dict lappend cell instances {*}[ortho::switch_layout::dummies [ortho::switch_layout::plan $cell]]
    return $cell
}

# Plan of one drawn cell around the OTA, or of the tile, checked before Magic runs
proc ::ortho::integrator::layout_plan {name design} {
    if {![dict exists $design parts]} {
        error "the sizing has no parts around the OTA (ortho-sizer size integrator writes them)"
    }
    set parts [dict get $design parts]
    switch -- $name {
        cf_array {return [ortho::cf_layout::plan [dict get $parts cf]]}
        int_switches {return [ortho::switch_layout::plan [switches_cell $parts]]}
        sc_cmfb {return [ortho::switch_layout::plan [sc_cmfb_cell $parts]]}
        integrator {
            set plan [ortho::tile_layout::plan [tile_cells $design $parts]]
            set faults [ortho::tile_layout::check_shield [dict get $plan stripes] [dict get $plan clock_routes] \
                [dict get $plan region]]
            if {[llength $faults]} {
                error "the shield's stripe plan fails: [join $faults {; }]"
            }
            return $plan
        }
        default {error "no layout plan for cell '$name' (known: cf_array, int_switches, sc_cmfb, integrator)"}
    }
}

# Tile nets of an instance's ports in the integrator
proc ::ortho::integrator::tile_pins {instance} {
    foreach item [dict get [integrator_cell] instances] {
        if {[dict get $item name] eq $instance} {
            return [dict get $item pins]
        }
    }
    error "the integrator has no instance $instance"
}

# The cells as the tile places them: outline, spine and tile nets of each
proc ::ortho::integrator::tile_cells {design parts} {
    lassign [ortho::sizer::floorplan $design] ota_plan ota_area ota_width ota_height
    set first [lindex [dict get $ota_plan groups] 0]
    set cells [dict create ota [dict create width $ota_width height $ota_height \
        bottom [expr {-[ortho::ota_layout::outside [dict get $first kind]]}] \
        lines [ortho::ota_layout::spine_lines $ota_plan] pins [tile_pins XOTA]]]
    foreach {name instance cell} [list int_switches XSW [switches_cell $parts] sc_cmfb XCMFB [sc_cmfb_cell $parts]] {
        set plan [ortho::switch_layout::plan $cell]
        set frame [ortho::switch_layout::frame $plan]
        lassign [dict get $frame outline] left bottom right top
        set pins [dict create]
        foreach port [dict get $cell ports] {
            dict set pins [lindex $port 0] [dict get [tile_pins $instance] [lindex $port 0]]
        }
        set item [dict create width [expr {$right - $left}] height [expr {$top - $bottom}] bottom $bottom \
            lines [ortho::switch_layout::spine_lines $plan] pins $pins]
        if {[llength [dict get $frame capacitors]]} {
            set lowest [lmap cap [dict get $frame capacitors] {dict get $cap y}]
            set mim_y [tcl::mathfunc::min {*}$lowest]
            dict set item caps_low [expr {$mim_y - [ortho::switch_layout::plate pad_low]}]
            dict set item plates_low [expr {$mim_y - [ortho::switch_layout::plate island_low]}]
        }
        dict set cells $name $item
    }
    dict set cells cf_array [dict create plan [ortho::cf_layout::plan [dict get $parts cf]] pins [tile_pins XCF]]
    return $cells
}

# Estimated area of each drawn cell around the OTA (um2): {cell area ...}
proc ::ortho::integrator::cell_areas {parts} {
    return [dict create \
        cf_array [lindex [ortho::cf_layout::estimate [dict get $parts cf]] 0] \
        int_switches [lindex [ortho::switch_layout::estimate [ortho::switch_layout::plan [switches_cell $parts]]] 0] \
        sc_cmfb [lindex [ortho::switch_layout::estimate [ortho::switch_layout::plan [sc_cmfb_cell $parts]]] 0]]
}

# Every cell of a sizing, children first
proc ::ortho::integrator::cells {design} {
    if {![dict exists $design parts]} {
        error "the sizing has no parts around the OTA (ortho-sizer size integrator writes them)"
    }
    set parts [dict get $design parts]
    return [list \
        [ortho::pair::cell [ortho::ota::pair_params $design]] \
        [ortho::ota::cell $design] \
        [drawn [sc_cmfb_cell $parts]] \
        [cf_array_cell $parts] \
        [drawn [switches_cell $parts]] \
        [integrator_cell]]
}
