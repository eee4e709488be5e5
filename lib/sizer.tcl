package provide ortho::sizer 1.0
package require ortho::params
package require ortho::limits
package require ortho::lookup
package require ortho::tables
package require ortho::runs
package require ortho::crossings
package require ortho::ota
package require ortho::cf_layout

namespace eval ::ortho::sizer {
    namespace export read_spec size

    variable scalars {
        vocm_fraction vicm_fraction ibias vdd_low cap_bcs cf zero_vd pulse cvg_extra cout_extra shield_area_cap
        cmfb_share bias_branches survivors cf_units block_overhead
        switch_ratio cmfb_divider reset_residue nonoverlap delay_l preset_match
    }
    variable lists {pair_currents branch_currents fold_voltages source_voltages cmfb_cap_sides}
    variable role_names {pair tail sink cascn cascp source}
    variable margin_names {supply_current dc_gain swing_gain diff_phase_margin cm_phase_margin output_current hold_noise headroom area}
    variable rows_used {supply_current dc_gain diff_phase_margin cm_phase_margin nonlinearity hold_noise area}

    # gm/ID samples of the cached curves (S/A)
    variable samples {1.5 2.0 2.5}
    for {set value 3.0} {$value <= 28.0} {set value [expr {$value + 1.0}]} {
        lappend samples $value
    }

    # Area of one row of fingers for the role-by-role search and its bounds, in
    # the weights fitted to the input pair of single fingers on their own
    # diffusion (706.46 um2 for two rows of ten at L 1 um, 1230.1 um2 for two
    # rows of 26 at L 0.5 um). The rows are now drawn with shared diffusion at a
    # strip pitch of L + 0.38 um; weights refitted to that floorplan (pitch
    # 0.38, height 11.7 um) left the search with 8 survivors a role no
    # candidate whose bias could be drawn, and with 16 a design of 1.3 % less
    # drawn area (*Integrator OTA*, section Limits of this release). A design
    # with its bias drawn takes the generator's floorplan itself (floorplan),
    # so the area that the sizer reports and judges is the drawn one.
    variable finger_pitch 1.37
    variable row_ends 9.9
    variable row_height 10.53
    variable floorplans {}

    variable boltzmann 1.380649e-23
    variable curves
    array set curves {}
    variable evaluated 0
    variable tables_folder ""
    variable corner_names {}
}

# SPECIFICATION FILE
# The file is Tcl run in a safe interpreter, so it can set variables and nothing else.
proc ::ortho::sizer::read_spec {path} {
    variable scalars
    variable lists
    variable role_names
    variable margin_names
    set text [ortho::params::read_text $path "specification file"]
    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "specification file $path: $message"
    }
    set names [$interp eval {info vars}]
    set known [concat $scalars $lists roles margins input_device]
    foreach name $names {
        if {$name ni $known && $name ni {tcl_version tcl_patchLevel tcl_platform tcl_interactive errorInfo errorCode env auto_path}} {
            interp delete $interp
            error "specification file $path: unknown choice '$name' (known: [join [lsort $known] {, }])"
        }
    }
    set spec [dict create]
    foreach name $known {
        if {[$interp eval [list info exists $name]]} {
            dict set spec $name [$interp eval [list set $name]]
        }
    }
    interp delete $interp

    foreach name $known {
        if {![dict exists $spec $name]} {
            error "specification file $path: choice '$name' is missing"
        }
    }
    foreach name $scalars {
        set value [dict get $spec $name]
        if {![string is double -strict $value]} {
            error "specification file $path: $name '$value' is not a number"
        }
    }
    foreach name $lists {
        set values [dict get $spec $name]
        if {[catch {llength $values} count] || $count == 0} {
            error "specification file $path: $name must be a list of numbers"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                error "specification file $path: $name holds '$value', not a positive number"
            }
        }
    }
    if {[dict get $spec input_device] ni {sg13_hv_nmos sg13_hv_pmos}} {
        error "specification file $path: input_device '[dict get $spec input_device]' is not sg13_hv_nmos or sg13_hv_pmos"
    }
    if {[dict get $spec input_device] ne "sg13_hv_pmos"} {
        error "specification file $path: the sizer draws the folded cascode with a sg13_hv_pmos input pair only"
    }
    foreach {name low high} {vocm_fraction 0.3 0.7 vicm_fraction 0.3 0.7 cap_bcs 0.5 1.0 cmfb_share 0.1 0.9
            switch_ratio 2 50 cmfb_divider 0.02 0.9 reset_residue 0.0001 1.0 preset_match 0.01 1.0} {
        set value [dict get $spec $name]
        if {$value < $low || $value > $high} {
            error "specification file $path: $name $value is outside $low to $high"
        }
    }
    foreach name {ibias cf pulse survivors vdd_low} {
        if {[dict get $spec $name] <= 0} {
            error "specification file $path: $name must be positive"
        }
    }

    set roles [dict get $spec roles]
    if {[catch {dict size $roles}]} {
        error "specification file $path: roles is not a list of role names and settings"
    }
    foreach role $role_names {
        if {![dict exists $roles $role]} {
            error "specification file $path: role '$role' is missing"
        }
        set settings [dict get $roles $role]
        if {[catch {dict size $settings}]} {
            error "specification file $path: role $role is not a list of keys and values"
        }
        foreach key {device l gm_id} {
            if {![dict exists $settings $key]} {
                error "specification file $path: role $role has no $key"
            }
        }
        if {[dict get $settings device] ni {sg13_hv_nmos sg13_hv_pmos}} {
            error "specification file $path: role $role device '[dict get $settings device]' is not sg13_hv_nmos or sg13_hv_pmos"
        }
        foreach key {l gm_id} {
            foreach value [dict get $settings $key] {
                if {![string is double -strict $value] || $value <= 0} {
                    error "specification file $path: role $role $key holds '$value', not a positive number"
                }
            }
        }
        foreach value [dict get $settings gm_id] {
            if {$value < 4 || $value > 25} {
                error "specification file $path: role $role gm/ID $value S/A is outside 4 to 25 S/A"
            }
        }
    }
    foreach role [dict keys $roles] {
        if {$role ni $role_names} {
            error "specification file $path: unknown role '$role' (known: [join $role_names {, }])"
        }
    }
    set expected {pair sg13_hv_pmos tail sg13_hv_pmos sink sg13_hv_nmos cascn sg13_hv_nmos cascp sg13_hv_pmos source sg13_hv_pmos}
    dict for {role device} $expected {
        if {[dict get $roles $role device] ne $device} {
            error "specification file $path: role $role must be a $device in this folded cascode"
        }
    }

    set margins [dict get $spec margins]
    if {[catch {dict size $margins}]} {
        error "specification file $path: margins is not a list of names and values"
    }
    foreach name $margin_names {
        if {![dict exists $margins $name] || ![string is double -strict [dict get $margins $name]]
                || [dict get $margins $name] < 0} {
            error "specification file $path: margin '$name' is missing or not a number of zero or more"
        }
    }
    foreach name [dict keys $margins] {
        if {$name ni $margin_names} {
            error "specification file $path: unknown margin '$name' (known: [join $margin_names {, }])"
        }
    }
    return $spec
}

# LIMITS
# Corners with their parameters, and the bounds of the rows the sizer predicts
proc ::ortho::sizer::read_limits {path} {
    variable rows_used
    set corners {}
    foreach corner [ortho::limits::corners $path] {
        set params [ortho::limits::parameters $corner]
        foreach key {qfs cload csrc tgate thold treset} {
            if {![dict exists $params $key]} {
                error "limits file $path: corner [dict get $corner name] has no parameter $key"
            }
        }
        if {![dict exists $corner cap] || [dict get $corner cap] ni {typ bcs wcs}} {
            error "limits file $path: corner [dict get $corner name] has no cap of typ, bcs or wcs"
        }
        lappend corners [dict merge $corner $params]
    }
    if {[lsearch -exact [lmap corner $corners {dict get $corner name}] tt] < 0} {
        error "limits file $path: no corner is named tt"
    }
    set crossings [lmap crossing [ortho::crossings::cases $path] {
        dict merge $crossing [ortho::limits::parameters $crossing]
    }]
    set rows [ortho::limits::rows $path]
    set bounds [dict create]
    foreach name $rows_used {
        if {![dict exists $rows $name]} {
            error "limits file $path: row $name is missing"
        }
        dict set bounds $name [dict get $rows $name]
    }
    if {![dict exists $bounds supply_current max] || ![dict exists $bounds dc_gain min]
            || ![dict exists $bounds diff_phase_margin min] || ![dict exists $bounds cm_phase_margin min]
            || ![dict exists $bounds nonlinearity max] || ![dict exists $bounds hold_noise max]
            || ![dict exists $bounds area max]} {
        error "limits file $path: supply_current, nonlinearity, hold_noise and area need a max, dc_gain, diff_phase_margin and cm_phase_margin a min"
    }
    return [dict create corners $corners bounds $bounds crossings $crossings]
}

# DEVICE CURVES
# Table set of a corner: its own name, or the set that a crossing names
proc ::ortho::sizer::table_of {corner} {
    if {[dict exists $corner table]} {
        return [dict get $corner table]
    }
    return [dict get $corner name]
}

# Per-metre quantities along gm/ID at one point, cached by device, corner and
# bias rounded to 5 mV.
proc ::ortho::sizer::curve {device corner l vds vsb} {
    variable curves
    variable samples
    variable tables_folder
    set vds [format %.3f [expr {round($vds * 200) / 200.0}]]
    set vsb [format %.3f [expr {round(max($vsb, 0.0) * 200) / 200.0}]]
    set key [list $device $corner $l $vds $vsb]
    if {![info exists curves($key)]} {
        set path [ortho::lookup::table_path $tables_folder $device $corner]
        set points [ortho::lookup::curve $path $l $vds $vsb $samples]
        if {[llength $points] < 2} {
            error "$device at $corner, l $l um, vds $vds V, vsb $vsb V reaches too few gm/ID values"
        }
        set curves($key) $points
    }
    return $curves($key)
}

# Quantities at a gm/ID between two samples, log for the steep ones
proc ::ortho::sizer::mix {first second fraction} {
    set result [dict create]
    dict for {name value} $first {
        set other [dict get $second $name]
        if {$name in {id_w gds_w sid_w sfl_w gm_gds} && $value > 0 && $other > 0} {
            dict set result $name [expr {exp(log($value) * (1 - $fraction) + log($other) * $fraction)}]
        } else {
            dict set result $name [expr {$value * (1 - $fraction) + $other * $fraction}]
        }
    }
    return $result
}

# Quantities where one of them takes a value, between the two samples around it.
# gm/ID rises along a curve while current density and gate voltage fall, so the
# pair is unique; density goes in log. Returns "" off the curve.
proc ::ortho::sizer::along {points key value} {
    set first [dict get [lindex $points 0] $key]
    set last [dict get [lindex $points end] $key]
    set sense [expr {$last >= $first ? 1 : -1}]
    if {$sense * ($value - $first) < -1e-9 || $sense * ($last - $value) < -1e-9} {
        return ""
    }
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        set low [lindex $points $index]
        set high [lindex $points $index+1]
        set a [dict get $low $key]
        set b [dict get $high $key]
        if {$sense * ($b - $value) >= -1e-12} {
            if {$key eq "id_w"} {
                set fraction [expr {log($a / $value) / log($a / $b)}]
            } else {
                set fraction [expr {($value - $a) / double($b - $a)}]
            }
            return [mix $low $high $fraction]
        }
    }
    return [lindex $points end]
}

proc ::ortho::sizer::by_gm_id {points gm_id} {
    return [along $points gm_id $gm_id]
}

proc ::ortho::sizer::by_density {points id_w} {
    return [along $points id_w $id_w]
}

proc ::ortho::sizer::by_vgs {points vgs} {
    return [along $points vgs $vgs]
}

# A device of some fingers carrying a current at one bias: absolute figures, or
# "" when the density lies outside the curve. The gate capacitances are those of
# the drawn finger, or with form schematic those of the kit's pre_layout=1 finger.
proc ::ortho::sizer::device {device corner l fingers current vds vsb {form drawn}} {
    if {$form ni {drawn schematic}} {
        error "device form '$form' is not drawn or schematic"
    }
    set width [expr {$fingers * [ortho::tables::finger_width] * 1e-6}]
    set per_metre [by_density [curve $device $corner $l $vds $vsb] [expr {$current / $width}]]
    if {$per_metre eq ""} {
        return ""
    }
    set gm_id [dict get $per_metre gm_id]
    return [dict create \
        gm_id $gm_id vgs [dict get $per_metre vgs] \
        gm [expr {$gm_id * $current}] \
        gmb [expr {$gm_id * $current * [dict get $per_metre gmb_gm]}] \
        gds [expr {[dict get $per_metre gds_w] * $width}] \
        cgg [expr {[dict get $per_metre [expr {$form eq "schematic" ? "cgg_sch_w" : "cgg_w"}]] * $width}] \
        cgd [expr {[dict get $per_metre [expr {$form eq "schematic" ? "cgd_sch_w" : "cgd_w"}]] * $width}] \
        cdb [expr {[dict get $per_metre cdb_w] * $width}] \
        csb [expr {[dict get $per_metre csb_w] * $width}] \
        sid [expr {[dict get $per_metre sid_w] * $width}] \
        sfl [expr {[dict get $per_metre sfl_w] * $width}] \
        vdsat [saturation $gm_id]]
}

# Drain voltage at which a device leaves saturation, 2/(gm/ID), held above 4 kT/q
proc ::ortho::sizer::saturation {gm_id} {
    return [expr {max(2.0 / $gm_id, 0.1)}]
}

# Fingers that carry a current at the gm/ID the role asks for, sized at tt
proc ::ortho::sizer::fingers_for {device l gm_id current vds vsb} {
    set per_metre [by_gm_id [curve $device tt $l $vds $vsb] $gm_id]
    if {$per_metre eq ""} {
        return 0
    }
    set per_finger [expr {[dict get $per_metre id_w] * [ortho::tables::finger_width] * 1e-6}]
    return [expr {max(1, int(round($current / $per_finger)))}]
}

proc ::ortho::sizer::row_area {fingers l} {
    variable finger_pitch
    variable row_ends
    variable row_height
    return [expr {(($fingers + 2) * ($l + $finger_pitch) + $row_ends) * $row_height}]
}

# Both Cf as their array draws them, the unit count fixed by the spec
proc ::ortho::sizer::cf_area {spec} {
    return [dict get [cf_choice $spec] area]
}

proc ::ortho::sizer::cf_choice {spec} {
    variable cf_choices
    set key [list [dict get $spec cf_units] [dict get $spec cf]]
    if {![info exists cf_choices] || ![dict exists $cf_choices $key]} {
        dict set cf_choices $key [ortho::cf_layout::choose {*}$key]
    }
    return [dict get $cf_choices $key]
}

# Load on each output beyond the devices and Cf: the wiring allowance and the
# Metal4 shield under the array's bottom plates, over the plates' whole Metal5
# (the shield's gaps take under 2 % of it)
proc ::ortho::sizer::output_extra {spec} {
    if {[dict get $spec shield_area_cap] == 0.0} {
        return [dict get $spec cout_extra]
    }
    set plates [ortho::cf_layout::plate_areas [ortho::cf_layout::plan [cf_choice $spec]]]
    set largest [tcl::mathfunc::max {*}[dict values $plates]]
    return [expr {[dict get $spec cout_extra] + $largest * [dict get $spec shield_area_cap]}]
}

# Block estimate: OTA rows and Cf arrays, with a share for SC-CMFB, switches and top-level routing
proc ::ortho::sizer::block_area {design spec} {
    return [block_area_of [area $design] $spec]
}

proc ::ortho::sizer::block_area_of {ota spec} {
    return [expr {($ota + [cf_area $spec]) * (1 + [dict get $spec block_overhead])}]
}

# CONDITIONS
# Supply, common modes and swing of one corner. Swing points are taken at the
# low supply with cap bcs: the zero-charge level, the middle and full scale.
proc ::ortho::sizer::conditions {spec corner} {
    set vdd [dict get $corner vdd]
    set low [dict get $spec vdd_low]
    set cf [dict get $spec cf]
    set factor [dict get {typ 1.0 bcs 0.9 wcs 1.1} [dict get $corner cap]]
    set zero [dict get $spec zero_vd]
    set top [expr {$zero + 2.0 * [dict get $corner qfs] / ($cf * [dict get $spec cap_bcs])}]
    return [dict create \
        vdd $vdd vocm [expr {[dict get $spec vocm_fraction] * $vdd}] \
        vicm [expr {[dict get $spec vicm_fraction] * $vdd}] \
        vdd_low $low vocm_low [expr {[dict get $spec vocm_fraction] * $low}] \
        vicm_low [expr {[dict get $spec vicm_fraction] * $low}] \
        cf [expr {$cf * $factor}] cf_bcs [expr {$cf * [dict get $spec cap_bcs]}] \
        swing [list $zero [expr {($zero + $top) / 2.0}] $top]]
}

# Lowest and highest output over the swing, at the low supply
proc ::ortho::sizer::output_range {state} {
    set reach 0.0
    foreach vd [dict get $state swing] {
        set reach [expr {max($reach, abs($vd) / 2.0)}]
    }
    set vocm [dict get $state vocm_low]
    return [list [expr {$vocm - $reach}] [expr {$vocm + $reach}]]
}

# SMALL-SIGNAL MODEL
# Gain of one side: Norton transconductance with the output shorted, times the
# output resistance of the two cascodes in parallel. Each cascode's source moves
# against its bulk, so it acts with gm + gmb (body 1); body 0 leaves gmb out.
# Every gds is the device's own at its VDS and VSB.
proc ::ortho::sizer::side_gain {pair sink cascn cascp source {body 1}} {
    set shunt [expr {1.0 / ([dict get $sink gds] + [dict get $pair gds])}]
    set ro_n [expr {1.0 / [dict get $cascn gds]}]
    set ro_p [expr {1.0 / [dict get $cascp gds]}]
    set gm_n [expr {[dict get $cascn gm] + $body * [dict get $cascn gmb]}]
    set gm_p [expr {[dict get $cascp gm] + $body * [dict get $cascp gmb]}]
    set down [expr {$ro_n + $shunt * (1.0 + $gm_n * $ro_n)}]
    set up [expr {$ro_p + (1.0 / [dict get $source gds]) * (1.0 + $gm_p * $ro_p)}]
    set input [expr {$ro_n / (1.0 + $gm_n * $ro_n)}]
    set gm [expr {[dict get $pair gm] * $shunt / ($shunt + $input)}]
    return [list [expr {$gm * $down * $up / ($down + $up)}] [expr {$down * $up / ($down + $up)}] $gm]
}

proc ::ortho::sizer::decibel {value} {
    return [expr {20.0 * log10($value)}]
}

# Output error of the integrator over the swing, in percent of 2 V: the input
# error is the integral of 1/A over the output, A quadratic in 1/A through the
# three swing points, referred to the output by 1/beta and fitted with a line
# over nine charges.
proc ::ortho::sizer::nonlinearity {points gains beta} {
    lassign $points x0 x1 x2
    lassign [lmap gain $gains {expr {1.0 / $gain}}] g0 g1 g2
    set steps 64
    set errors {}
    set charges {}
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$x0 + ($x2 - $x0) * $k / 8.0}]
        set sum 0.0
        set h [expr {($x - $x0) / $steps}]
        for {set i 0} {$i <= $steps} {incr i} {
            set v [expr {$x0 + $h * $i}]
            set g [expr {$g0 * ($v - $x1) * ($v - $x2) / (($x0 - $x1) * ($x0 - $x2))
                + $g1 * ($v - $x0) * ($v - $x2) / (($x1 - $x0) * ($x1 - $x2))
                + $g2 * ($v - $x0) * ($v - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
            set weight [expr {($i == 0 || $i == $steps) ? 0.5 : 1.0}]
            set sum [expr {$sum + $weight * $g * $h}]
        }
        lappend charges $x
        lappend errors [expr {$sum / $beta}]
    }
    return [expr {100.0 * [line_residual $charges $errors] / 2.0}]
}

# Largest distance of points from their least-squares line
proc ::ortho::sizer::line_residual {xs ys} {
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $offset - $slope * $x))}]
    }
    return $worst
}

# Phase margin of one loop state: crossover at gm1 beta / CL, the non-dominant
# pole at the folding node
proc ::ortho::sizer::phase_margin {gm beta load pole} {
    set crossover [expr {$gm * $beta / $load}]
    return [expr {90.0 - atan($crossover / $pole) * 180.0 / acos(-1.0)}]
}

# Output rms noise (V) of the OTA closed around Cf: white and 1/f input densities
# (V^2/Hz, the latter at 1 Hz) over the noise bandwidth pi/2 of the closed-loop
# bandwidth, from the frame rate up, referred out by 1/beta
proc ::ortho::sizer::hold_noise {white flicker gm beta load lowest} {
    set bandwidth [expr {$gm * $beta / (2 * acos(-1.0) * $load)}]
    if {$bandwidth <= $lowest} {
        error "closed-loop bandwidth [format %.3g $bandwidth] Hz lies below the frame rate"
    }
    return [expr {sqrt(($white * acos(-1.0) / 2.0 * $bandwidth + $flicker * log($bandwidth / $lowest)) / $beta ** 2)}]
}

# FIGURES OF ONE CORNER
# design: currents, roles {ROLE {l L fingers F}} and node voltages by corner
# {fold V source V}, the source voltage counted down from vdd. Returns the
# figures, or {fail REASON} when a device leaves its curve or its saturation.
proc ::ortho::sizer::corner_figures {design spec corner {form drawn}} {
    set name [dict get $corner name]
    set table [table_of $corner]
    set state [conditions $spec $corner]
    set margin [dict get $spec margins headroom]
    set roles [dict get $design roles]
    set currents [dict get $design currents]
    if {[dict exists $design actual $name]} {
        set currents [dict get $design actual $name currents]
    }
    lassign [dict get $design nodes $name] fold drop
    foreach role {pair tail sink cascn cascp source} {
        set l($role) [dict get $roles $role l]
        set f($role) [dict get $roles $role fingers]
    }
    set pair_current [dict get $currents pair]
    set branch [dict get $currents branch]
    set figures [dict create corner $name fold $fold drop $drop]

    foreach supply {op low} {
        if {$supply eq "op"} {
            set vdd [dict get $state vdd]
            set vicm [dict get $state vicm]
            set vocm [dict get $state vocm]
        } else {
            set vdd [dict get $state vdd_low]
            set vicm [dict get $state vicm_low]
            set vocm [dict get $state vocm_low]
        }

        # INPUT PAIR AND TAIL
        set vsg 0.8
        for {set pass 0} {$pass < 2} {incr pass} {
            set pair [device sg13_hv_pmos $table $l(pair) $f(pair) $pair_current [expr {$vicm + $vsg - $fold}] 0 $form]
            if {$pair eq ""} {
                return [list fail "input pair off its curve at $name"]
            }
            set vsg [dict get $pair vgs]
        }
        set tail_drop [expr {$vdd - $vicm - $vsg}]
        if {$tail_drop <= 0.05} {
            return [list fail "no room for the tail at $name, $supply supply"]
        }
        set tail [device sg13_hv_pmos $table $l(tail) $f(tail) [dict get $currents tail] $tail_drop 0 $form]
        if {$tail eq ""} {
            return [list fail "tail off its curve at $name"]
        }
        if {$tail_drop < [dict get $tail vdsat] + $margin} {
            return [list fail "tail out of saturation at $name, $supply supply"]
        }

        # FOLDING SINKS AND PMOS SOURCES
        set sink [device sg13_hv_nmos $table $l(sink) $f(sink) [dict get $currents sink] $fold 0 $form]
        set source [device sg13_hv_pmos $table $l(source) $f(source) $branch $drop 0 $form]
        if {$sink eq "" || $source eq ""} {
            return [list fail "sink or source off its curve at $name"]
        }
        if {$fold < [dict get $sink vdsat] + $margin} {
            return [list fail "folding sink out of saturation at $name"]
        }
        if {$drop < [dict get $source vdsat] + $margin} {
            return [list fail "PMOS source out of saturation at $name"]
        }

        # CASCODES AT EACH OUTPUT
        if {$supply eq "op"} {
            set outputs [list $vocm]
        } else {
            set outputs {}
            foreach vd [dict get $state swing] {
                lappend outputs [expr {$vocm + $vd / 2.0}] [expr {$vocm - $vd / 2.0}]
            }
        }
        set gains {}
        set index 0
        foreach out $outputs {
            set vds_n [expr {$out - $fold}]
            set vds_p [expr {$vdd - $drop - $out}]
            if {$vds_n <= 0.02 || $vds_p <= 0.02} {
                return [list fail "cascode without drain voltage at $name, output $out V"]
            }
            set cascn [device sg13_hv_nmos $table $l(cascn) $f(cascn) $branch $vds_n $fold $form]
            set cascp [device sg13_hv_pmos $table $l(cascp) $f(cascp) $branch $vds_p $drop $form]
            if {$cascn eq "" || $cascp eq ""} {
                return [list fail "cascode off its curve at $name, output $out V"]
            }
            if {$vds_n < [dict get $cascn vdsat] + $margin || $vds_p < [dict get $cascp vdsat] + $margin} {
                return [list fail "cascode out of saturation at $name, output [format %.3f $out] V"]
            }
            lappend gains [side_gain $pair $sink $cascn $cascp $source]
            if {$supply eq "op"} {
                set op_cascn $cascn
                set op_cascp $cascp
            }
        }
        if {$supply eq "op"} {
            lassign [lindex $gains 0] gain rout gm_eff
            set op_pair $pair
            set op_sink $sink
            set op_source $source
            set op_tail $tail
            dict set figures gain_db [decibel $gain]
            dict set figures rout $rout
            dict set figures vs [expr {$vicm + $vsg}]
        } else {
            set swing_gains {}
            foreach {p n} $gains {
                lappend swing_gains [expr {([lindex $p 0] + [lindex $n 0]) / 2.0}]
            }
            dict set figures swing_gain_db [lmap value $swing_gains {decibel $value}]
            dict set figures swing_vd [dict get $state swing]
            dict set figures swing_vdd $vdd
            set low_pair $pair
        }
    }

    # LOOP STATES
    set pair $op_pair
    set cf [dict get $state cf]
    set cin [expr {[dict get $pair cgg] + [dict get $spec cvg_extra]}]
    set junctions [expr {[dict get $op_cascn cdb] + [dict get $op_cascn cgd] + [dict get $op_cascp cdb] + [dict get $op_cascp cgd]}]
    set cload [expr {[dict get $corner cload] + [output_extra $spec] + $junctions}]
    set fold_cap [expr {[dict get $op_cascn cgg] - [dict get $op_cascn cgd] + [dict get $op_cascn csb]
        + [dict get $op_sink cdb] + [dict get $op_sink cgd] + [dict get $pair cdb] + [dict get $pair cgd]}]
    set pole [expr {[dict get $op_cascn gm] / $fold_cap}]
    set gm1 [dict get $pair gm]
    # The input switch is sized later to put its pole switch_ratio times above the
    # crossover, so its lag is counted here. Reset loads the output with Cf through
    # the pre-charge switch and is judged with the drawn switches only.
    set switch_lag [expr {atan(1.0 / [dict get $spec switch_ratio]) * 180.0 / acos(-1.0)}]
    set worst ""
    foreach {label extra} [list integrate [expr {[dict get $corner csrc] + $cin}] hold $cin] {
        set beta [expr {$cf / ($cf + $extra)}]
        set load [expr {$cload + $cf * $extra / ($cf + $extra)}]
        set margin_deg [expr {[phase_margin $gm1 $beta $load $pole] - $switch_lag}]
        dict set figures pm_$label $margin_deg
        if {$worst eq "" || $margin_deg < [dict get $figures diff_pm_deg]} {
            set worst $label
            dict set figures diff_pm_deg $margin_deg
        }
    }
    dict set figures pm_state $worst
    dict set figures fold_pole_hz [expr {$pole / (2 * acos(-1.0))}]

    set csrc [dict get $corner csrc]

    # SWING
    set beta_int [expr {[dict get $state cf_bcs] / ([dict get $state cf_bcs] + $csrc + [dict get $low_pair cgg] + [dict get $spec cvg_extra])}]
    dict set figures nonlinearity_pct [nonlinearity [dict get $state swing] $swing_gains $beta_int]

    # NOISE
    set white [expr {2.0 * ([dict get $pair sid] + [dict get $op_sink sid] + [dict get $op_source sid]) / $gm1 ** 2}]
    set flicker [expr {2.0 * ([dict get $pair sfl] + [dict get $op_sink sfl] + [dict get $op_source sfl]) / $gm1 ** 2}]
    set beta_hold [expr {$cf / ($cf + $cin)}]
    set load_hold [expr {$cload + $cf * $cin / ($cf + $cin)}]
    set lowest [expr {1.0 / ([dict get $corner treset] + [dict get $corner tgate] + [dict get $corner thold])}]
    dict set figures input_noise_nv [expr {sqrt($white) * 1e9}]
    dict set figures hold_noise_mv [expr {[hold_noise $white $flicker $gm1 $beta_hold $load_hold $lowest] * 1e3}]

    dict set figures gm1 $gm1
    dict set figures cin $cin
    dict set figures devices [dict create pair $op_pair tail $op_tail sink $op_sink cascn $op_cascn cascp $op_cascp source $op_source]
    return $figures
}

# ROWS
# Each predicted row against its limit less its margin: {row value need pass}
proc ::ortho::sizer::rows_of {design spec bounds corner_sets} {
    set margins [dict get $spec margins]
    set result {}
    set supply [expr {[supply_current $design $spec] * 1e3}]
    set need [expr {[dict get $bounds supply_current max] * (1 - [dict get $margins supply_current])}]
    lappend result [list supply_current $supply $need [expr {$supply <= $need}]]

    lassign [output_current $design $spec [lindex $corner_sets 0 1]] available needed
    lappend result [list output_current $available $needed [expr {$available >= $needed}]]

    if {[dict exists $design roles]} {
        set block [block_area $design $spec]
        set need [expr {[dict get $bounds area max] * (1 - [dict get $margins area])}]
        lappend result [list area $block $need [expr {$block <= $need}]]
    }

    foreach {row key sense extra} {
        dc_gain gain_db min dc_gain
        diff_phase_margin diff_pm_deg min diff_phase_margin
        nonlinearity nonlinearity_pct max swing_gain
        hold_noise hold_noise_mv max hold_noise
    } {
        set values [lmap item $corner_sets {dict get [lindex $item 0] $key}]
        if {$sense eq "min"} {
            set need [expr {[dict get $bounds $row min] + [dict get $margins $extra]}]
        } else {
            set need [expr {[dict get $bounds $row max] * (1 - [dict get $margins $extra])}]
        }
        lappend result [worst_row $row $values $sense $need]
    }
    return $result
}

# One row from its values over the corners: {row worst need pass}, the worst
# being the least for sense min and the greatest for sense max
proc ::ortho::sizer::worst_row {row values sense need} {
    if {$sense ni {min max}} {
        error "row $row: sense '$sense' is not min or max"
    }
    if {[llength $values] == 0} {
        error "row $row has no values"
    }
    set garbled [ortho::runs::not_finite [list {*}$values $need]]
    if {$garbled ne ""} {
        error "row $row: '$garbled' is not a number"
    }
    set worst [expr {$sense eq "min" ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
    set pass [expr {$sense eq "min" ? $worst >= $need : $worst <= $need}]
    return [list $row $worst $need $pass]
}

# Current drawn from vdd: tail, PMOS sources and every bias branch, the reference included
proc ::ortho::sizer::supply_current {design spec} {
    if {[dict exists $design actual]} {
        return [tcl::mathfunc::max {*}[lmap {name item} [dict get $design actual] {dict get $item supply}]]
    }
    set currents [dict get $design currents]
    set total [expr {[dict get $currents tail] + 2 * [dict get $currents branch]}]
    if {[dict exists $design bias]} {
        foreach {name branch} [dict get $design bias branches] {
            set total [expr {$total + $branch}]
        }
    } else {
        set total [expr {$total + (1 + [dict get $spec bias_branches]) * [dict get $spec ibias]}]
    }
    return $total
}

# Output current each side can give against the bench's pulse: the input
# current through Cf plus the load's C dV/dt. Returns {available needed}.
proc ::ortho::sizer::output_current {design spec corner} {
    set currents [dict get $design currents]
    set available [expr {min([dict get $currents tail] / 2.0, [dict get $currents branch])}]
    if {[dict exists $design actual]} {
        dict for {name item} [dict get $design actual] {
            set available [expr {min($available, [dict get $item currents pair], [dict get $item currents branch])}]
        }
    }
    set input [expr {[dict get $corner qfs] / [dict get $spec pulse]}]
    set need [expr {$input * (1 + [dict get $corner cload] / [dict get $spec cf])}]
    return [list $available [expr {$need * (1 + [dict get $spec margins output_current])}]]
}

proc ::ortho::sizer::meets {rows} {
    foreach row $rows {
        if {![lindex $row 3]} {
            return 0
        }
    }
    return 1
}

# AREA
# A design with its bias drawn: the outline of its drawn layout, from the
# generator's floorplan (ortho::ota_layout). Before the bias is drawn, rows of
# fingers with two end dummies each; the input pair is two rows of one side's
# fingers, every other role has one row for each side.
proc ::ortho::sizer::area {design} {
    if {[dict exists $design bias] && [dict exists $design cmfb_fingers]} {
        return [lindex [floorplan $design] 1]
    }
    set roles [dict get $design roles]
    set total 0.0
    foreach role {pair sink cascn cascp source} {
        set total [expr {$total + 2 * [row_area [dict get $roles $role fingers] [dict get $roles $role l]]}]
    }
    set total [expr {$total + [row_area [dict get $roles tail fingers] [dict get $roles tail l]]}]
    return $total
}

# The layout generator's plan of least area for a design: {plan area width height}
proc ::ortho::sizer::floorplan {design} {
    variable floorplans
    set key [list [dict get $design roles] [dict get $design bias devices] [dict get $design cmfb_fingers]]
    if {![dict exists $floorplans $key]} {
        dict set floorplans $key [ortho::ota_layout::choose [ortho::ota::core $design] [ortho::ota::pair_params $design]]
    }
    return [dict get $floorplans $key]
}

# SEARCH
# Nominal node voltages of the role pruning: folding node and source drop
proc ::ortho::sizer::step_up {value} {
    return [expr {ceil($value / 0.05 - 1e-9) * 0.05}]
}

# Options of one role at its current: {l gm_id fingers area gm_gds score...},
# where a lower score is better in every place and gm_gds is the least over the
# corners. Options that leave saturation at a corner or fall off a curve are
# dropped here.
# The options are built once a process for each role, current, specification,
# set of corners and table folder. The role_options count holds the options
# built; a call answered from the cache counts under cached instead.
proc ::ortho::sizer::role_options {role spec corners current} {
    variable evaluated
    variable option_cache
    variable tables_folder
    set key [list $role $current $spec $corners $tables_folder]
    if {[info exists option_cache($key)]} {
        dict incr evaluated cached
        return $option_cache($key)
    }
    set settings [dict get $spec roles $role]
    set device [dict get $settings device]
    set margin [dict get $spec margins headroom]
    set tt [conditions $spec [lindex $corners 0]]
    lassign [output_range $tt] out_low out_high
    set vocm [dict get $tt vocm]
    set result {}
    foreach l [dict get $settings l] {
        foreach gm_id [dict get $settings gm_id] {
            dict incr evaluated role_options
            switch -- $role {
                pair {set bias [list [expr {$vocm + 0.8 - 0.3}] 0]}
                tail {set bias {0.6 0}}
                sink - source {set bias {0.3 0}}
                cascn {set bias [list [expr {$vocm - 0.3}] 0.3]}
                cascp {set bias [list [expr {[dict get $tt vdd] - 0.3 - $vocm}] 0.3]}
            }
            set fingers [fingers_for $device $l $gm_id $current {*}$bias]
            if {$fingers == 0} continue
            if {$role eq "pair" && 4 * round($fingers / 4.0) > [pair_fingers_max]} continue
            set rows [expr {$role eq "pair" ? 2 : ($role eq "tail" ? 1 : 2)}]
            set option [dict create l $l gm_id $gm_id fingers $fingers \
                area [expr {$rows * [row_area $fingers $l]}]]
            set scores {}
            set ok 1
            set worst_vdsat 0.0
            foreach corner $corners {
                set figures [device $device [table_of $corner] $l $fingers $current {*}$bias]
                if {$figures eq ""} {
                    set ok 0
                    break
                }
                set worst_vdsat [expr {max($worst_vdsat, [dict get $figures vdsat])}]
                lappend scores $figures
            }
            if {!$ok} continue
            dict set option vdsat $worst_vdsat
            dict set option gm_gds [tcl::mathfunc::min {*}[lmap s $scores {expr {[dict get $s gm] / [dict get $s gds]}}]]
            switch -- $role {
                pair {
                    dict set option score [list \
                        [expr {-[tcl::mathfunc::min {*}[lmap s $scores {dict get $s gm}]]}] \
                        [expr {[tcl::mathfunc::max {*}[lmap s $scores {dict get $s gds}]]}] \
                        [expr {[tcl::mathfunc::max {*}[lmap s $scores {dict get $s cgg}]]}]]
                }
                tail {
                    dict set option score {}
                }
                sink - source {
                    set node [step_up [expr {$worst_vdsat + $margin}]]
                    if {$node > $out_low - 0.15} continue
                    dict set option node $node
                    dict set option score [list \
                        [expr {[tcl::mathfunc::max {*}[lmap s $scores {dict get $s gds}]]}] $node \
                        [expr {[tcl::mathfunc::max {*}[lmap s $scores {expr {[dict get $s cdb] + [dict get $s cgd]}}]]}]]
                }
                cascn - cascp {
                    if {$worst_vdsat + $margin > $out_low - 0.25} continue
                    dict set option score [list \
                        [expr {-[tcl::mathfunc::min {*}[lmap s $scores {expr {[dict get $s gm] / [dict get $s gds]}}]]}] \
                        [expr {[tcl::mathfunc::max {*}[lmap s $scores {expr {[dict get $s cgg] + [dict get $s csb] + [dict get $s cdb]}}]]}] \
                        $worst_vdsat]
                }
            }
            lappend result $option
        }
    }
    set option_cache($key) $result
    return $result
}

# Options that no other option beats in area and every score, thinned to a
# count spread evenly by area; a count of 0 keeps the whole front. The option of
# the longest L and the one of the highest gm/gds stay beside the spread, since
# high gain needs them, so a thinned role brings at most count + 2 options to
# the joint search.
proc ::ortho::sizer::pareto {options count} {
    set front [front $options]
    if {$count == 0 || [llength $front] <= $count} {
        return $front
    }
    set result {}
    set last -1
    for {set index 0} {$index < $count} {incr index} {
        set pick [expr {int(round($index * ([llength $front] - 1) / double($count - 1)))}]
        if {$pick != $last} {
            lappend result [lindex $front $pick]
            set last $pick
        }
    }
    foreach extra [list [longest $front] [highest $front]] {
        if {$extra ni $result} {
            lappend result $extra
        }
    }
    return [lsort -real -index [expr {[lsearch -exact [lindex $result 0] area] + 1}] $result]
}

# The Pareto front in order of area
proc ::ortho::sizer::front {options} {
    if {[llength $options] == 0} {
        return {}
    }
    set sorted [lsort -real -index [expr {[lsearch -exact [lindex $options 0] area] + 1}] $options]
    set front {}
    foreach option $sorted {
        set beaten 0
        foreach other $front {
            set better 1
            foreach a [dict get $other score] b [dict get $option score] {
                if {$a > $b} {
                    set better 0
                    break
                }
            }
            if {$better} {
                set beaten 1
                break
            }
        }
        if {!$beaten} {
            lappend front $option
        }
    }
    return $front
}

# Option of the highest gm/gds, the least area on a tie
proc ::ortho::sizer::highest {options} {
    set best ""
    foreach option $options {
        set gain [option_value $option gm_gds]
        if {$best eq "" || $gain > [dict get $best gm_gds]
                || ($gain == [dict get $best gm_gds] && [dict get $option area] < [dict get $best area])} {
            set best $option
        }
    }
    return $best
}

# Option of the longest L, the highest gm/gds and then the least area on a tie
proc ::ortho::sizer::longest {options} {
    set best ""
    foreach option $options {
        set l [option_value $option l]
        set gain [option_value $option gm_gds]
        if {$best eq "" || $l > [dict get $best l]
                || ($l == [dict get $best l] && $gain > [dict get $best gm_gds])
                || ($l == [dict get $best l] && $gain == [dict get $best gm_gds]
                    && [dict get $option area] < [dict get $best area])} {
            set best $option
        }
    }
    return $best
}

proc ::ortho::sizer::option_value {option key} {
    if {[catch {dict get $option $key} value] || ![string is double -strict $value]} {
        error "role option without a numeric $key: $option"
    }
    return $value
}

proc ::ortho::sizer::least_area {options} {
    set least 1e300
    foreach option $options {
        set least [expr {min($least, [dict get $option area])}]
    }
    return $least
}

# The least-area tail that stays in saturation under this pair at the low
# supply at every corner, or ""
proc ::ortho::sizer::tail_for {spec corners pair tails current} {
    set margin [dict get $spec margins headroom]
    set low [dict get $spec vdd_low]
    set vicm [expr {[dict get $spec vicm_fraction] * $low}]
    set worst_vsg 0.0
    foreach corner $corners {
        set at [device sg13_hv_pmos [table_of $corner] [dict get $pair l] [dict get $pair fingers] $current \
            [expr {$vicm + 0.8 - 0.3}] 0]
        if {$at eq ""} {
            return ""
        }
        set worst_vsg [expr {max($worst_vsg, [dict get $at vgs])}]
    }
    set room [expr {$low - $vicm - $worst_vsg}]
    foreach tail $tails {
        if {$room >= [dict get $tail vdsat] + $margin} {
            return $tail
        }
    }
    return ""
}

# Most fingers a side that the input pair generator draws
proc ::ortho::sizer::pair_fingers_max {} {
    return [lindex [dict get $ortho::params::input_pair fingers] end]
}

# Upper bounds of the DC gain and the DM phase margin from the input pair, the
# sinks and the NMOS cascodes alone, the PMOS half taken as ideal: {gain_db margin_deg}
proc ::ortho::sizer::half_bounds {spec corners pair sink cascn currents fold} {
    set vocm_fraction [dict get $spec vocm_fraction]
    set worst 1e300
    set least_margin 90.0
    foreach corner $corners {
        set name [table_of $corner]
        set vdd [dict get $corner vdd]
        set vocm [expr {$vocm_fraction * $vdd}]
        set vicm [expr {[dict get $spec vicm_fraction] * $vdd}]
        set p [device sg13_hv_pmos $name [dict get $pair l] [dict get $pair fingers] [dict get $currents pair] [expr {$vicm + 0.8 - $fold}] 0]
        set s [device sg13_hv_nmos $name [dict get $sink l] [dict get $sink fingers] [dict get $currents sink] $fold 0]
        set c [device sg13_hv_nmos $name [dict get $cascn l] [dict get $cascn fingers] [dict get $currents branch] [expr {$vocm - $fold}] $fold]
        if {$p eq "" || $s eq "" || $c eq ""} {
            return {0.0 0.0}
        }
        set shunt [expr {1.0 / ([dict get $s gds] + [dict get $p gds])}]
        set ro [expr {1.0 / [dict get $c gds]}]
        set down [expr {$ro + $shunt * (1.0 + ([dict get $c gm] + [dict get $c gmb]) * $ro)}]
        set worst [expr {min($worst, [dict get $p gm] * $down)}]

        set fold_cap [expr {[dict get $c cgg] - [dict get $c cgd] + [dict get $c csb]
            + [dict get $s cdb] + [dict get $s cgd] + [dict get $p cdb] + [dict get $p cgd]}]
        set pole [expr {[dict get $c gm] / $fold_cap}]
        set load [expr {[dict get $corner cload] + [output_extra $spec] + [dict get $c cdb] + [dict get $c cgd]}]
        set least_margin [expr {min($least_margin, [phase_margin [dict get $p gm] 1.0 $load $pole])}]
    }
    return [list [decibel $worst] $least_margin]
}

# Largest OTA area that can still meet the area row with its margin
proc ::ortho::sizer::area_room {spec bounds} {
    return [expr {[dict get $bounds area max] * (1 - [dict get $spec margins area])
        / (1 + [dict get $spec block_overhead]) - [cf_area $spec]}]
}

proc ::ortho::sizer::design_of {currents options nodes} {
    set roles [dict create]
    dict for {role option} $options {
        dict set roles $role [dict create l [dict get $option l] fingers [dict get $option fingers] \
            gm_id [dict get $option gm_id]]
    }
    return [dict create currents $currents roles $roles nodes $nodes]
}

# Role by role pruning, then the product of the survivors in order of area with
# a bound on area and on the gain of the NMOS half. Keeps the least-area few
# that meet every row at every corner with their margins. The roles in open
# bring their whole Pareto front; thinned lists the roles that lost options.
proc ::ortho::sizer::search {spec limits {keep 5} {open {}}} {
    variable evaluated
    set evaluated [dict create role_options 0 cached 0 joint 0 pruned 0]
    set thinned {}
    set corners [dict get $limits corners]
    set bounds [dict get $limits bounds]
    set count [expr {int([dict get $spec survivors])}]
    set gain_need [expr {[dict get $bounds dc_gain min] + [dict get $spec margins dc_gain]}]
    set margin_need [expr {[dict get $bounds diff_phase_margin min] + [dict get $spec margins diff_phase_margin]}]
    set best {}
    set closest [dict create]
    set reached [dict create]

    # Nothing larger than the area row leaves room for can pass, so that is the first bound
    set room [area_room $spec $bounds]
    set bound $room

    set pairs {}
    foreach pair_current [lsort -real [dict get $spec pair_currents]] {
        foreach branch [lsort -real [dict get $spec branch_currents]] {
            lappend pairs [list $pair_current $branch]
        }
    }
    foreach item $pairs {
        lassign $item pair_current branch
        set currents [dict create pair $pair_current branch $branch tail [expr {2 * $pair_current}] \
            sink [expr {$pair_current + $branch}]]
        set trial [dict create currents $currents]
        lassign [output_current $trial $spec [lindex $corners 0]] available needed
        record closest output_current $available $needed max
        if {$available < $needed} continue
        set supply [expr {[supply_current $trial $spec] * 1e3}]
        set supply_need [expr {[dict get $bounds supply_current max] * (1 - [dict get $spec margins supply_current])}]
        record closest supply_current $supply $supply_need min
        if {$supply > $supply_need} continue

        # ROLE PRUNING
        set options [dict create]
        foreach {role current} [list pair $pair_current tail [dict get $currents tail] sink [dict get $currents sink] \
                cascn $branch cascp $branch source $branch] {
            set all [role_options $role $spec $corners $current]
            if {[llength $all] == 0} {
                dict set closest headroom_$role {}
                set options ""
                break
            }
            if {$role eq "tail"} {
                dict set options $role [lsort -real -index [expr {[lsearch -exact [lindex $all 0] area] + 1}] $all]
                continue
            }
            set kept [pareto $all [expr {$role in $open ? 0 : $count}]]
            if {[llength $kept] < [llength [front $all]] && $role ni $thinned} {
                lappend thinned $role
            }
            dict set options $role $kept
        }
        if {$options eq ""} continue
        set rest [dict create]
        foreach role {pair sink cascn source cascp} {
            dict set rest $role [least_area [dict get $options $role]]
        }
        set smallest [least_area [dict get $options tail]]
        foreach value [dict values $rest] {
            set smallest [expr {$smallest + $value}]
        }
        if {$smallest >= $room} {
            record closest area [expr {[block_area_of $smallest $spec]}] \
                [expr {[dict get $bounds area max] * (1 - [dict get $spec margins area])}] min
        }

        # JOINT SEARCH
        foreach pair [dict get $options pair] {
            set tail [tail_for $spec $corners $pair [dict get $options tail] $pair_current]
            if {$tail eq ""} {
                dict set closest headroom_tail {}
                continue
            }
            set partial [expr {[dict get $pair area] + [dict get $tail area]}]
            if {$partial + [dict get $rest sink] + [dict get $rest cascn] + [dict get $rest source] + [dict get $rest cascp] >= $bound} continue
            foreach sink [dict get $options sink] {
                set with_sink [expr {$partial + [dict get $sink area]}]
                if {$with_sink + [dict get $rest cascn] + [dict get $rest source] + [dict get $rest cascp] >= $bound} continue
                set fold [dict get $sink node]
                foreach cascn [dict get $options cascn] {
                    set with_cascn [expr {$with_sink + [dict get $cascn area]}]
                    if {$with_cascn + [dict get $rest source] + [dict get $rest cascp] >= $bound} continue
                    dict incr evaluated pruned
                    lassign [half_bounds $spec $corners $pair $sink $cascn $currents $fold] upper margin_upper
                    if {$upper < $gain_need} {
                        # The PMOS half counts as ideal here, so its least area stands in for it
                        record closest dc_gain $upper $gain_need max [dict create currents $currents \
                            choice [dict create pair $pair sink $sink cascn $cascn] \
                            area [expr {$with_cascn + [dict get $rest source] + [dict get $rest cascp]}]]
                        continue
                    }
                    if {$margin_upper < $margin_need} {
                        record closest diff_phase_margin $margin_upper $margin_need max
                        continue
                    }
                    foreach source [dict get $options source] {
                        set with_source [expr {$with_cascn + [dict get $source area]}]
                        if {$with_source + [dict get $rest cascp] >= $bound} continue
                        set drop [dict get $source node]
                        foreach cascp [dict get $options cascp] {
                            set total [expr {$with_source + [dict get $cascp area]}]
                            if {$total >= $bound} continue
                            set nodes [dict create]
                            foreach corner $corners {
                                dict set nodes [dict get $corner name] [list $fold $drop]
                            }
                            set design [design_of $currents [dict create pair $pair tail $tail sink $sink \
                                cascn $cascn cascp $cascp source $source] $nodes]
                            dict incr evaluated joint
                            set result [judge $design $spec $limits]
                            lassign $result rows sets
                            foreach row $rows {
                                lassign $row name value need pass
                                set detail ""
                                if {$name eq "dc_gain"} {
                                    set detail [dict create currents $currents design $design area $total \
                                        choice [dict create pair $pair tail $tail sink $sink cascn $cascn cascp $cascp source $source]]
                                }
                                record closest $name $value $need [expr {$name in {supply_current nonlinearity hold_noise area} ? "min" : "max"}] $detail
                                if {$name eq "dc_gain"} {
                                    record reached dc_gain $value $need max $detail
                                }
                            }
                            if {![meets $rows]} continue
                            set best [keep_least $best $total $design $keep]
                            if {[llength $best] == $keep} {
                                set bound [lindex $best end 0]
                            }
                        }
                    }
                }
            }
        }
    }
    return [dict create best $best closest $closest reached $reached evaluated $evaluated thinned $thinned open $open]
}

# The least-area few, in order of area
proc ::ortho::sizer::keep_least {best area design count} {
    lappend best [list $area $design]
    return [lrange [lsort -real -index 0 $best] 0 [expr {$count - 1}]]
}

# Best value seen of a row: the greatest of a floor, the least of a ceiling,
# with the candidate that reached it when one is given: {value need detail}
proc ::ortho::sizer::record {name row value need sense {detail ""}} {
    upvar $name closest
    if {$value eq "" || ![string is double -strict $value]} return
    set item [expr {$detail eq "" ? [list $value $need] : [list $value $need $detail]}]
    if {![dict exists $closest $row] || [lindex [dict get $closest $row] 0] eq ""} {
        dict set closest $row $item
        return
    }
    set seen [lindex [dict get $closest $row] 0]
    if {($sense eq "max" && $value > $seen) || ($sense eq "min" && $value < $seen)} {
        dict set closest $row $item
    }
}

# Figures of a design at every corner and its rows: {rows {{figures corner} ...}}.
# A corner whose devices leave saturation fails the headroom row.
proc ::ortho::sizer::judge {design spec limits} {
    set sets {}
    set tt [lsearch -inline -index 1 -exact [lmap corner [dict get $limits corners] {list $corner [dict get $corner name]}] tt]
    if {$tt eq ""} {
        error "the limits hold no tt corner"
    }
    if {[catch {gate_diodes $design $spec [dict get [lindex $tt 0] vdd]} message]} {
        return [list [list [list headroom "bias: $message" "" 0]] {}]
    }
    return [judge_at $design $spec [dict get $limits bounds] [dict get $limits corners]]
}

proc ::ortho::sizer::judge_at {design spec bounds corners} {
    set sets {}
    foreach corner $corners {
        set figures [corner_figures $design $spec $corner]
        if {[lindex $figures 0] eq "fail"} {
            return [list [list [list headroom [lindex $figures 1] "" 0]] {}]
        }
        lappend sets [list $figures $corner]
    }
    return [list [rows_of $design $spec $bounds $sets] $sets]
}

# CROSSINGS
# A sized design at each crossing of the limits: the bias solved there from the
# tt nodes, the rows with their margins, the worst crossing of each row, and the
# figures as the schematic holds them. Returns {pass 0|1 worst {row {crossing
# value need pass}} failed {crossing reason} figures {crossing figures} schematic
# {crossing figures}}; a crossing whose bias or devices leave their curves or
# saturation fails the headroom row.
proc ::ortho::sizer::crossings {design spec limits parts} {
    set crossings [dict get $limits crossings]
    set names [lmap crossing $crossings {dict get $crossing name}]
    set tt [dict get $design nodes tt]
    set at $design
    dict set at nodes [dict create]
    dict set at actual [dict create]
    set failed [dict create]
    set solved_crossings {}
    foreach crossing $crossings {
        set name [dict get $crossing name]
        dict set at nodes $name $tt
        if {[catch {corner_bias $at $spec $crossing} solved]} {
            dict set failed $name "bias: $solved"
            continue
        }
        dict set at nodes $name [list [dict get $solved fold] [dict get $solved drop]]
        dict set at actual $name [dict remove $solved fold drop]
        lappend solved_crossings $crossing
    }
    set sets {}
    foreach crossing $solved_crossings {
        set figures [corner_figures $at $spec $crossing]
        if {[lindex $figures 0] eq "fail"} {
            dict set failed [dict get $crossing name] [lindex $figures 1]
            continue
        }
        lappend sets [list $figures $crossing]
    }
    if {[dict size $failed] > 0} {
        return [dict create pass 0 worst [dict create] failed $failed figures [dict create] schematic [dict create]]
    }

    set rows [rows_of $at $spec [dict get $limits bounds] $sets]
    set around [dict create figures [dict create] schematic [dict create]]
    set checked {supply_current output_current dc_gain diff_phase_margin nonlinearity hold_noise}
    if {$parts ne ""} {
        set around [{*}$parts $at $spec [dict replace $limits corners $crossings] $sets]
        lappend rows {*}[dict get $around rows]
        lappend checked cm_phase_margin reset_residue
    }
    set needs [worst_rows $rows]

    # VALUES BY CROSSING
    set figures [dict create]
    foreach item $sets {
        lassign $item corner_figures crossing
        set name [dict get $crossing name]
        set currents [dict get $at actual $name currents]
        set diff_pm [dict get $corner_figures diff_pm_deg]
        set loops [dict create]
        if {$parts ne ""} {
            set loops [dict get $around figures $name]
            set diff_pm [expr {min($diff_pm, [dict get $loops diff_pm_deg])}]
        }
        dict set figures $name [dict merge [dict remove $corner_figures devices corner] $loops [dict create \
            supply_current [dict get $at actual $name supply] \
            output_current [expr {min([dict get $currents pair], [dict get $currents branch])}] \
            diff_pm_deg $diff_pm]]
    }
    set worst [dict create]
    set pass 1
    foreach {row key scale} {
        supply_current supply_current 1e3 output_current output_current 1.0 dc_gain gain_db 1.0
        diff_phase_margin diff_pm_deg 1.0 cm_phase_margin cm_pm_deg 1.0 nonlinearity nonlinearity_pct 1.0
        hold_noise hold_noise_mv 1.0 reset_residue residue_uv 1.0
    } {
        if {$row ni $checked} continue
        set values [dict map {name item} $figures {expr {[dict get $item $key] * $scale}}]
        set sense [expr {[ceiling $row] ? "max" : "min"}]
        lassign [ortho::crossings::worst $names $values $sense] name value
        set need [lindex [dict get $needs $row] 1]
        if {$row eq "output_current"} {
            set need [lindex [output_current $at $spec [lindex $crossings 0]] 1]
        }
        set met [expr {$sense eq "min" ? $value >= $need : $value <= $need}]
        dict set worst $row [list $name $value $need $met]
        set pass [expr {$pass && $met}]
    }
    set schematic [dict map {name item} [dict get $around schematic] {
        dict set item supply_current [dict get $at actual $name supply]
    }]
    return [dict create pass $pass worst $worst failed $failed figures $figures schematic $schematic]
}

# BIAS
# Every current comes from ibias through mirrors of equal L and density, so the
# fingers are rounded to whole units of each mirror's current. The cascode gates
# come from diodes sized for the folding node and source drop of the search.
proc ::ortho::sizer::bias {design spec vdd} {
    set roles [dict get $design roles]
    set currents [dict get $design currents]
    set ibias [dict get $spec ibias]

    # REFERENCE AND MIRROR UNITS
    set ratios [dict create]
    foreach {role target} [list sink [dict get $currents sink] source [dict get $currents branch] \
            tail [dict get $currents tail]] {
        set fingers [dict get $roles $role fingers]
        set diode [expr {max(1, int(round($ibias * $fingers / $target)))}]
        dict set ratios $role $diode
    }
    set unit_n [expr {$ibias / [dict get $ratios sink]}]
    set unit_s [expr {$ibias / [dict get $ratios source]}]
    set unit_t [expr {$ibias / [dict get $ratios tail]}]
    set source_fingers [expr {max(1, int(round([dict get $currents branch] / $unit_s)))}]
    set tail_fingers [expr {max(2, 2 * int(round([dict get $currents tail] / $unit_t / 2.0)))}]
    set branch [expr {$source_fingers * $unit_s}]
    set tail [expr {$tail_fingers * $unit_t}]
    set sink_fingers [expr {max(2, int(round(($tail / 2.0 + $branch) / $unit_n)))}]
    set cmfb_fingers [expr {max(1, int(round([dict get $spec cmfb_share] * $sink_fingers)))}]

    # The pair's two rows mirror each other in units of two fingers, so each side
    # takes a multiple of four fingers
    dict set design roles pair fingers [expr {max(4, 4 * int(round([dict get $roles pair fingers] / 4.0)))}]
    dict set design roles source fingers $source_fingers
    dict set design roles tail fingers $tail_fingers
    dict set design roles sink fingers $sink_fingers
    dict set design currents branch $branch
    dict set design currents tail $tail
    dict set design currents pair [expr {$tail / 2.0}]
    dict set design currents sink [expr {$tail / 2.0 + $branch}]

    set devices [dict create \
        ref         [dict create device sg13_hv_nmos l [dict get $roles sink l] fingers [dict get $ratios sink]] \
        source_feed [dict create device sg13_hv_nmos l [dict get $roles sink l] fingers [dict get $ratios sink]] \
        source_diode [dict create device sg13_hv_pmos l [dict get $roles source l] fingers [dict get $ratios source]] \
        tail_feed   [dict create device sg13_hv_nmos l [dict get $roles sink l] fingers [dict get $ratios sink]] \
        tail_diode  [dict create device sg13_hv_pmos l [dict get $roles tail l] fingers [dict get $ratios tail]] \
        cascp_feed  [dict create device sg13_hv_nmos l [dict get $roles sink l] fingers [dict get $ratios sink]] \
        cascn_feed  [dict create device sg13_hv_pmos l [dict get $roles source l] fingers [dict get $ratios source]]]

    # CASCODE GATE DIODES
    set devices [dict merge $devices [gate_diodes $design $spec $vdd]]

    dict set design cmfb_fingers $cmfb_fingers
    dict set design bias [dict create devices $devices \
        branches [list ref $ibias source $ibias tail $ibias cascp $ibias cascn $ibias]]
    return $design
}

# The two cascode gate diodes of a design at its tt nodes: {cascn_diode D cascp_diode D}
proc ::ortho::sizer::gate_diodes {design spec vdd} {
    set roles [dict get $design roles]
    set branch [dict get $design currents branch]
    set ibias [dict get $spec ibias]
    lassign [dict get $design nodes tt] fold drop
    set vocm [expr {[dict get $spec vocm_fraction] * $vdd}]
    set cascn [device sg13_hv_nmos tt [dict get $roles cascn l] [dict get $roles cascn fingers] $branch [expr {$vocm - $fold}] $fold]
    set cascp [device sg13_hv_pmos tt [dict get $roles cascp l] [dict get $roles cascp fingers] $branch [expr {$vdd - $drop - $vocm}] $drop]
    if {$cascn eq "" || $cascp eq ""} {
        error "the cascodes leave their curves at tt"
    }
    return [dict create \
        cascn_diode [gate_diode sg13_hv_nmos [expr {[dict get $cascn vgs] + $fold}] $ibias [dict get $spec roles cascn l]] \
        cascp_diode [gate_diode sg13_hv_pmos [expr {[dict get $cascp vgs] + $drop}] $ibias [dict get $spec roles cascp l]]]
}

# A diode of one of the lengths that carries a current at a gate voltage, the
# one whose rounded fingers land closest to it
proc ::ortho::sizer::gate_diode {device vgs current lengths} {
    set unit [expr {[ortho::tables::finger_width] * 1e-6}]
    set best ""
    foreach l $lengths {
        set points [curve $device tt $l $vgs 0]
        set at [by_vgs $points $vgs]
        if {$at eq ""} continue
        set fingers [expr {max(1, int(round($current / ([dict get $at id_w] * $unit))))}]
        set real [by_density $points [expr {$current / ($fingers * $unit)}]]
        if {$real eq ""} continue
        set miss [expr {abs([dict get $real vgs] - $vgs)}]
        set size [expr {$fingers * $l}]
        if {$best eq "" || $miss < [dict get $best miss] - 0.002
                || ($miss < [dict get $best miss] + 0.002 && $size < [dict get $best size])} {
            set best [dict create device $device l $l fingers $fingers miss $miss size $size]
        }
    }
    if {$best eq ""} {
        error "no $device diode of L [join $lengths {, }] um reaches [format %.3f $vgs] V at [format %.3g $current] A"
    }
    if {[dict get $best miss] > 0.03} {
        error "the best $device cascode gate diode misses [format %.3f $vgs] V by [format %.0f [expr {1e3 * [dict get $best miss]}]] mV"
    }
    return [dict remove $best miss size]
}

# MIRRORS
# Gate voltage of a diode-connected device carrying a current
proc ::ortho::sizer::diode_vgs {kind corner l fingers current} {
    set gate 0.9
    for {set pass 0} {$pass < 4} {incr pass} {
        set at [device $kind $corner $l $fingers $current $gate 0]
        if {$at eq ""} {
            error "a $kind diode of $fingers fingers at L $l um leaves its curve at $corner"
        }
        set gate [dict get $at vgs]
    }
    return $gate
}

# Current of a mirror output at its own drain voltage
proc ::ortho::sizer::mirrored {kind corner l fingers vgs vds vsb} {
    set at [by_vgs [curve $kind $corner $l $vds $vsb] $vgs]
    if {$at eq ""} {
        error "a $kind mirror at L $l um leaves its curve at $corner, vgs [format %.3f $vgs] V"
    }
    return [expr {[dict get $at id_w] * $fingers * [ortho::tables::finger_width] * 1e-6}]
}

# Currents and nodes of one corner as the mirrors set them, every output at its
# own drain voltage, so short mirrors and the cascode-gate feeds show their
# channel-length modulation. The CMFB sets each sink to the pair plus the branch.
# Returns {fold V drop V currents {pair tail branch sink} supply A}.
proc ::ortho::sizer::corner_bias {design spec corner} {
    set name [dict get $corner name]
    set table [table_of $corner]
    set vdd [dict get $corner vdd]
    set vocm [expr {[dict get $spec vocm_fraction] * $vdd}]
    set vicm [expr {[dict get $spec vicm_fraction] * $vdd}]
    set ibias [dict get $spec ibias]
    set roles [dict get $design roles]
    set devices [dict get $design bias devices]
    set n sg13_hv_nmos
    set p sg13_hv_pmos
    foreach key {ref source_feed source_diode tail_feed tail_diode cascp_feed cascp_diode cascn_feed cascn_diode} {
        set l($key) [dict get $devices $key l]
        set f($key) [dict get $devices $key fingers]
    }

    # FEEDS INTO THE PMOS DIODES
    set vref [diode_vgs $n $table $l(ref) $f(ref) $ibias]
    set supply $ibias
    foreach {feed diode} {source_feed source_diode tail_feed tail_diode cascp_feed cascp_diode} {
        set current [expr {$ibias * $f($feed) / double($f(ref))}]
        for {set pass 0} {$pass < 3} {incr pass} {
            set vsg($diode) [diode_vgs $p $table $l($diode) $f($diode) $current]
            set current [mirrored $n $table $l($feed) $f($feed) $vref [expr {$vdd - $vsg($diode)}] 0]
        }
        set supply [expr {$supply + $current}]
    }

    # FEED INTO THE NMOS CASCODE-GATE DIODE
    set current [expr {$ibias * $f(cascn_feed) / double($f(source_diode))}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs_cascn [diode_vgs $n $table $l(cascn_diode) $f(cascn_diode) $current]
        set current [mirrored $p $table $l(cascn_feed) $f(cascn_feed) $vsg(source_diode) [expr {$vdd - $vgs_cascn}] 0]
    }
    set supply [expr {$supply + $current}]

    # BRANCHES, TAIL AND NODES
    lassign [dict get $design nodes $name] fold drop
    set tail [dict get $design currents tail]
    set vsg_pair 0.8
    for {set pass 0} {$pass < 4} {incr pass} {
        set branch [mirrored $p $table [dict get $roles source l] [dict get $roles source fingers] $vsg(source_diode) $drop 0]
        set pair [device $p $table [dict get $roles pair l] [dict get $roles pair fingers] [expr {$tail / 2.0}] \
            [expr {$vicm + $vsg_pair - $fold}] 0]
        if {$pair eq ""} {
            error "input pair off its curve at $name while the bias is solved"
        }
        set vsg_pair [dict get $pair vgs]
        set tail [mirrored $p $table [dict get $roles tail l] [dict get $roles tail fingers] $vsg(tail_diode) \
            [expr {$vdd - $vicm - $vsg_pair}] 0]
        set cascn [device $n $table [dict get $roles cascn l] [dict get $roles cascn fingers] $branch [expr {$vocm - $fold}] $fold]
        set cascp [device $p $table [dict get $roles cascp l] [dict get $roles cascp fingers] $branch [expr {$vdd - $drop - $vocm}] $drop]
        foreach {role at} [list cascn $cascn cascp $cascp] {
            if {$at eq ""} {
                error "cascode $role leaves its curve at $name while the bias is solved"
            }
        }
        set fold [expr {$vgs_cascn - [dict get $cascn vgs]}]
        set drop [expr {$vsg(cascp_diode) - [dict get $cascp vgs]}]

        # A node outside the rails would reach the tables as a negative drain
        # voltage, so it is refused here with the node named.
        if {$fold <= 0.02 || $vocm - $fold <= 0.02} {
            error "the folding node lies at [format %.3f $fold] V at $name while the bias is solved, so the sink or cascn has no drain voltage"
        }
        if {$drop <= 0.02 || $vdd - $drop - $vocm <= 0.02} {
            error "the PMOS source drop lies at [format %.3f $drop] V at $name while the bias is solved, so the source or cascp has no drain voltage"
        }
    }
    set supply [expr {$supply + $tail + 2.0 * $branch}]
    return [dict create fold $fold drop $drop supply $supply currents [dict create \
        pair [expr {$tail / 2.0}] tail $tail branch $branch sink [expr {$tail / 2.0 + $branch}]]]
}

# SIZING
# The search's least-area few in order, each with its bias drawn and its node
# voltages solved at every corner, and the first that still meets every row.
# parts: a command that sizes the parts around the OTA, called with the design,
# spec, limits and corner figures, and returning {parts rows figures schematic},
# schematic being the figures by corner without the wiring allowances.
proc ::ortho::sizer::size {spec limits {parts ""}} {
    set outcome [attempt $spec $limits $parts]
    if {[dict exists $outcome binding]} {
        error [dict get $outcome message]
    }
    return $outcome
}

# The sizing, or when no design meets every row a dict of binding (the rows
# that bind, {row best need}), role, bound, unthinned and message. A failed
# search names a role and a bound, and when that role lost options to the
# thinning it is searched again once with the role's whole front.
proc ::ortho::sizer::attempt {spec limits {parts ""}} {
    set first [size_once $spec $limits $parts {}]
    if {![dict exists $first binding]} {
        dict set first unthinned ""
        return $first
    }
    set role [dict get $first role]
    if {$role ni [dict get $first thinned]} {
        return [finish $first ""]
    }
    set second [size_once $spec $limits $parts [list $role]]
    dict set second evaluated [add_counts [dict get $first evaluated] [dict get $second evaluated]]
    if {![dict exists $second binding]} {
        dict set second unthinned $role
        return $second
    }
    return [finish $second $role]
}

proc ::ortho::sizer::size_once {spec limits parts open} {
    set found [search $spec $limits 5 $open]
    set evaluated [dict get $found evaluated]
    set thinned [dict get $found thinned]
    set best [dict get $found best]
    if {[llength $best] == 0} {
        set closest [dict get $found closest]
        lassign [limiting $spec $limits $closest $thinned [dict get $found reached]] role bound
        return [dict create binding [binding_rows $closest] role $role bound $bound thinned $thinned \
            evaluated $evaluated text [binding_message $closest]]
    }
    set corners [dict get $limits corners]
    set tt [lindex $corners [lsearch -exact [lmap corner $corners {dict get $corner name}] tt]]
    set refused {}
    set seen [dict create]
    foreach item $best {
        # A bias that the diodes cannot draw refuses this candidate, not the search
        if {[catch {
            set design [bias [lindex $item 1] $spec [dict get $tt vdd]]
            foreach corner $corners {
                set solved [corner_bias $design $spec $corner]
                dict set design nodes [dict get $corner name] [list [dict get $solved fold] [dict get $solved drop]]
                dict set design actual [dict get $corner name] [dict remove $solved fold drop]
            }
        } message]} {
            lappend refused "bias: $message"
            continue
        }
        # A tile that cannot be drawn around it refuses this candidate too
        if {[catch {check $design $spec $limits $parts} verdict options]} {
            if {[lrange [dict get $options -errorcode] 0 1] ne {ORTHO TILE}} {
                return -options $options $verdict
            }
            lappend refused "tile: $verdict"
            continue
        }
        set rows [dict get $verdict rows]
        if {![dict get $verdict pass]} {
            lappend refused [failing $rows]
            dict for {row item} [worst_rows $rows] {
                lassign $item value need
                record seen $row $value $need [expr {[ceiling $row] ? "min" : "max"}]
            }
            continue
        }
        set sets [dict get $verdict sets]
        set schematic ""
        if {$parts ne ""} {
            set around [dict get $verdict around]
            set schematic [dict get $around schematic]
            dict set design parts [dict get $around parts]
            set sets [lmap item $sets {
                lassign $item figures corner
                list [dict merge $figures [dict get $around figures [dict get $corner name]]] $corner
            }]
        }

        # A crossing that misses a row refuses the candidate, as a corner does
        set crossed [crossings $design $spec $limits $parts]
        if {![dict get $crossed pass]} {
            set reasons {}
            dict for {name reason} [dict get $crossed failed] {
                lappend reasons "headroom at $name: $reason"
            }
            dict for {row item} [dict get $crossed worst] {
                lassign $item name value need met
                record seen $row $value $need [expr {[ceiling $row] ? "min" : "max"}]
                if {!$met} {
                    lappend reasons "$row at $name: [format %.4g $value] against [format %.4g $need]"
                }
            }
            lappend refused "crossings: [join $reasons {, }]"
            continue
        }
        set sets [lmap item $sets {
            set name [dict get [lindex $item 1] name]
            list [dict merge [lindex $item 0] [dict create supply_current [dict get $design actual $name supply]]] [lindex $item 1]
        }]
        dict for {name figures} $schematic {
            dict set schematic $name supply_current [dict get $design actual $name supply]
        }
        set half $design
        dict set half roles pair fingers [expr {max(1, [dict get $design roles pair fingers] / 2)}]
        set halved {}
        foreach corner $corners {
            set figures [corner_figures $half $spec $corner]
            lappend halved [dict get $corner name] [expr {[lindex $figures 0] eq "fail" ? "fail" : [dict get $figures gain_db]}]
        }
        dict set design area_um2 [area $design]
        if {$parts ne "" && [dict exists $around area]} {
            dict set design block_area_um2 [dict get $around area]
        } else {
            dict set design block_area_um2 [block_area $design $spec]
        }
        return [dict create design $design rows $rows sets $sets schematic $schematic half_gain $halved \
            crossings $crossed evaluated $evaluated refused $refused]
    }
    lassign [limiting $spec $limits $seen $thinned [dict get $found reached]] role bound
    return [dict create binding [binding_rows $seen] role $role bound $bound thinned $thinned evaluated $evaluated \
        text "no candidate of the search still meets every row once its bias is drawn: [join $refused {; }]"]
}

# A design with its bias drawn against one set of limits, the parts around the
# OTA included when parts is given: {pass rows sets around}
proc ::ortho::sizer::check {design spec limits parts} {
    lassign [judge $design $spec $limits] rows sets
    set around ""
    if {[meets $rows] && $parts ne ""} {
        set around [{*}$parts $design $spec $limits $sets]
        # the tile's area, once the parts are drawn, stands in for the search's estimate
        if {[lsearch -exact -index 0 [dict get $around rows] area] >= 0} {
            set rows [lsearch -all -inline -not -exact -index 0 $rows area]
        }
        lappend rows {*}[dict get $around rows]
    }
    return [dict create pass [meets $rows] rows $rows sets $sets around $around]
}

# Each row once, at its worst where it appears twice: {row {value need}}
proc ::ortho::sizer::worst_rows {rows} {
    set result [dict create]
    foreach row $rows {
        lassign $row name value need
        if {![string is double -strict $value]} continue
        if {[dict exists $result $name]} {
            set seen [lindex [dict get $result $name] 0]
            if {[ceiling $name] ? $value <= $seen : $value >= $seen} continue
        }
        dict set result $name [list $value $need]
    }
    return $result
}

proc ::ortho::sizer::ceiling {row} {
    return [expr {$row in {supply_current nonlinearity hold_noise area reset_residue}}]
}

proc ::ortho::sizer::add_counts {first second} {
    dict for {key value} $second {
        dict incr first $key $value
    }
    return $first
}

proc ::ortho::sizer::finish {outcome unthinned} {
    set text [dict get $outcome text]
    if {$unthinned ne ""} {
        append text "; searched again with $unthinned unthinned"
    }
    set role [dict get $outcome role]
    append text [expr {$role eq "" ? "; no single role, bound: " : "; role $role, bound: "}] [dict get $outcome bound]
    return [dict create binding [dict get $outcome binding] role $role bound [dict get $outcome bound] \
        unthinned $unthinned evaluated [dict get $outcome evaluated] message $text]
}

# ROLE AND BOUND
# The rows that bind are taken in this order: output current or supply current
# (no single role, the output current), dc_gain or nonlinearity (gain_limit on
# the judged candidate of the best gain in reached, else on the NMOS half of the
# best bound in closest),
# a phase margin (cascn, whose gm sets the folding-node pole), hold noise (the
# pair), the reset residue, the area row (no single role), the headroom of a role.
proc ::ortho::sizer::limiting {spec limits closest thinned {reached ""}} {
    set binding [lmap item [binding_rows $closest] {lindex $item 0}]
    foreach row {output_current supply_current} {
        if {$row in $binding} {
            return [list "" "output current"]
        }
    }
    if {"dc_gain" in $binding || "nonlinearity" in $binding} {
        foreach source [list $reached $closest] {
            if {[dict exists $source dc_gain] && [llength [dict get $source dc_gain]] > 2} {
                return [gain_limit $spec $limits [lindex [dict get $source dc_gain] 2] $thinned]
            }
        }
        return [list "" "the gain over the swing"]
    }
    if {"diff_phase_margin" in $binding || "cm_phase_margin" in $binding} {
        return [list cascn "a phase margin"]
    }
    if {"hold_noise" in $binding} {
        return [list pair "hold noise"]
    }
    if {"reset_residue" in $binding} {
        return [list "" "the reset residue"]
    }
    if {"area" in $binding} {
        return [list "" "the area row"]
    }
    foreach row $binding {
        if {[regexp {^headroom_(\w+)$} $row -> role]} {
            return [list $role "headroom at 3.0 V"]
        }
    }
    return [list "" "headroom at 3.0 V"]
}

# The half of the best-gain candidate with the lower output resistance limits
# its gain. In that half the role whose option lies furthest below the highest
# gm/gds of its whole front is named: bound by the area row if that option
# would not fit the room, by the thinning if the role lost options to it, else
# by headroom at 3.0 V. When every role of the half holds its highest option,
# the one of least gm/gds is named, bound by the longest L of the grid when its
# option sits there, else by headroom at 3.0 V.
proc ::ortho::sizer::gain_limit {spec limits detail thinned} {
    set choice [dict get $detail choice]
    set currents [dict get $detail currents]
    set corners [dict get $limits corners]
    set roles [expr {[half_of $spec $limits $detail] eq "up" ? {cascp source} : {cascn sink pair}}]
    set named ""
    set gap 1.0
    set tops [dict create]
    foreach role $roles {
        set current [dict get $currents [dict get {pair pair sink sink cascn branch cascp branch source branch} $role]]
        set top [highest [front [role_options $role $spec $corners $current]]]
        dict set tops $role $top
        set ratio [expr {[dict get $top gm_gds] / [dict get $choice $role gm_gds]}]
        if {$ratio > $gap * (1 + 1e-9)} {
            set named $role
            set gap $ratio
        }
    }
    if {$named ne ""} {
        set swapped [expr {[dict get $detail area] - [dict get $choice $named area] + [dict get $tops $named area]}]
        if {$swapped >= [area_room $spec [dict get $limits bounds]]} {
            return [list $named "the area row"]
        }
        if {$named in $thinned} {
            return [list $named "the options thinning keeps"]
        }
        return [list $named "headroom at 3.0 V"]
    }
    foreach role $roles {
        if {$named eq "" || [dict get $choice $role gm_gds] < [dict get $choice $named gm_gds]} {
            set named $role
        }
    }
    set longest [tcl::mathfunc::max {*}[dict get $spec roles $named l]]
    if {[dict get $choice $named l] == $longest} {
        return [list $named "the longest L of the grid"]
    }
    return [list $named "headroom at 3.0 V"]
}

# down for the NMOS half, up for the PMOS half: the one of lower output
# resistance at the candidate's corner of least gain. side_gain with the other
# half made ideal gives each, so the gain model stays in one place. A candidate
# cut at the NMOS half bound holds that half only.
proc ::ortho::sizer::half_of {spec limits detail} {
    if {![dict exists $detail design]} {
        return down
    }
    set worst ""
    foreach corner [dict get $limits corners] {
        set figures [corner_figures [dict get $detail design] $spec $corner]
        if {[lindex $figures 0] eq "fail"} continue
        if {$worst eq "" || [dict get $figures gain_db] < [dict get $worst gain_db]} {
            set worst $figures
        }
    }
    if {$worst eq ""} {
        return down
    }
    set devices [dict get $worst devices]
    set ideal {gm 1.0 gmb 0.0 gds 1e-30}
    set down [lindex [side_gain [dict get $devices pair] [dict get $devices sink] [dict get $devices cascn] $ideal $ideal] 1]
    set up [lindex [side_gain $ideal $ideal $ideal [dict get $devices cascp] [dict get $devices source]] 1]
    return [expr {$down <= $up ? "down" : "up"}]
}

proc ::ortho::sizer::failing {rows} {
    set names {}
    foreach row $rows {
        lassign $row name value need pass
        if {!$pass} {
            if {[string is double -strict $value]} {
                lappend names "$name [format %.4g $value] against [format %.4g $need]"
            } else {
                lappend names "$name: $value"
            }
        }
    }
    return [join $names ", "]
}

# Rows whose best value seen misses its need, {row best need}; a role without
# a fitting option has no best
proc ::ortho::sizer::binding_rows {closest} {
    set result {}
    dict for {row item} $closest {
        lassign $item value need
        if {$value eq ""} {
            lappend result [list $row "" ""]
        } elseif {[ceiling $row] ? $value > $need : $value < $need} {
            lappend result [list $row $value $need]
        }
    }
    return $result
}

# The rows that no candidate met, with the best value seen of each
proc ::ortho::sizer::binding_message {closest} {
    set parts {}
    foreach item [binding_rows $closest] {
        lassign $item row value need
        if {$value eq ""} {
            lappend parts "$row (no option of the role fits)"
        } else {
            lappend parts "$row (best [format %.4g $value] against [format %.4g $need] needed)"
        }
    }
    if {[llength $parts] == 0} {
        set parts [list "every candidate failed on headroom or left its curves"]
    }
    return "no candidate meets the specification; the rows that bind: [join $parts {, }]"
}

# SIZING FILE
# Plain Tcl of set commands, read back in a safe interpreter
proc ::ortho::sizer::sizing_text {result sources} {
    set design [dict get $result design]
    set lines [list "# Written by ortho-sizer size integrator from [join $sources { and }]."]
    lappend lines "# Currents in A, lengths in um, voltages in V; nodes are {folding node, source drop} by corner,"
    lappend lines "# actual the currents and supply current that the mirrors give at each corner."
    foreach key {currents roles cmfb_fingers bias nodes actual area_um2 block_area_um2 parts} {
        if {[dict exists $design $key]} {
            lappend lines [list set $key [dict get $design $key]]
        }
    }
    set predicted [dict create]
    foreach item [dict get $result sets] {
        set figures [lindex $item 0]
        dict set predicted [dict get $figures corner] [dict remove $figures devices corner]
    }
    lappend lines [list set predicted $predicted]
    if {[dict exists $result schematic] && [dict size [dict get $result schematic]] > 0} {
        lappend lines "# The same figures without the wiring allowances cvg_extra and cout_extra, as the schematic holds them"
        lappend lines [list set predicted_schematic [dict get $result schematic]]
    }
    lappend lines [list set half_pair_gain_db [dict get $result half_gain]]
    if {[dict exists $result crossings]} {
        lappend lines "# The crossings of the ranges in the schematic's form, as predicted_schematic"
        lappend lines [list set predicted_crossings [dict get $result crossings schematic]]
    }
    return [join $lines \n]\n
}

proc ::ortho::sizer::read_sizing {path} {
    set text [ortho::params::read_text $path "sizing file"]
    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "sizing file $path: $message"
    }
    set design [dict create]
    foreach key {currents roles cmfb_fingers bias nodes area_um2} {
        if {![$interp eval [list info exists $key]]} {
            interp delete $interp
            error "sizing file $path: '$key' is missing (ortho-sizer size integrator writes it)"
        }
        dict set design $key [$interp eval [list set $key]]
    }
    dict set design predicted [expr {[$interp eval {info exists predicted}] ? [$interp eval {set predicted}] : ""}]
    dict set design predicted_schematic [expr {[$interp eval {info exists predicted_schematic}] ? [$interp eval {set predicted_schematic}] : ""}]
    dict set design predicted_crossings [expr {[$interp eval {info exists predicted_crossings}] ? [$interp eval {set predicted_crossings}] : ""}]
    if {[$interp eval {info exists parts}]} {
        dict set design parts [$interp eval {set parts}]
    }
    if {[$interp eval {info exists actual}]} {
        dict set design actual [$interp eval {set actual}]
    }
    if {[$interp eval {info exists block_area_um2}]} {
        dict set design block_area_um2 [$interp eval {set block_area_um2}]
    }
    interp delete $interp
    foreach role {pair tail sink cascn cascp source} {
        foreach key {l fingers} {
            if {[catch {dict get $design roles $role $key} value] || ![string is double -strict $value] || $value <= 0} {
                error "sizing file $path: role $role has no positive $key"
            }
        }
    }
    foreach name {ref source_feed source_diode tail_feed tail_diode cascp_feed cascp_diode cascn_feed cascn_diode} {
        foreach key {device l fingers} {
            if {[catch {dict get $design bias devices $name $key}]} {
                error "sizing file $path: bias device $name has no $key"
            }
        }
    }
    return $design
}

# Predicted figures as a table, one column for each corner
proc ::ortho::sizer::report {result} {
    set rows {
        {gain_db "DC gain at the operating point" dB %.1f 1}
        {swing_gain_db "gain at Vd = -1 V, mid, full scale (3.0 V, cap bcs)" dB %.1f 1}
        {nonlinearity_pct "nonlinearity from the gain over the swing" % %.4f 1}
        {fold_pole_hz "folding-node pole" MHz %.0f 1e-6}
        {diff_pm_deg "DM phase margin, worst state" deg %.1f 1}
        {pm_state "worst state" "" %s 1}
        {input_noise_nv "input noise density, white, differential" nV/rtHz %.1f 1}
        {hold_noise_mv "OTA output noise in hold" mV %.3f 1}
        {fold "folding node" V %.3f 1}
        {drop "PMOS source drop below vdd" V %.3f 1}
    }
    set names {}
    set columns {}
    foreach item [dict get $result sets] {
        set figures [lindex $item 0]
        lappend names [dict get $figures corner]
        lappend columns $figures
    }
    set lines [list [format "%-56s %-8s %s" figure unit [join [lmap name $names {format %-18s $name}] ""]]]
    foreach row $rows {
        lassign $row key label unit pattern scale
        set cells {}
        foreach figures $columns {
            set value [dict get $figures $key]
            if {$pattern eq "%s"} {
                lappend cells [format %-18s $value]
            } else {
                lappend cells [format %-18s [join [lmap item $value {format $pattern [expr {$item * $scale}]}] " "]]
            }
        }
        lappend lines [format "%-56s %-8s %s" $label $unit [join $cells ""]]
    }
    set cells {}
    foreach {corner gain} [dict get $result half_gain] {
        lappend cells [format %-18s [expr {$gain eq "fail" ? "fail" : [format %.1f $gain]}]]
    }
    lappend lines [format "%-56s %-8s %s" "DC gain with the input-pair W cut to half" dB [join $cells ""]]
    set design [dict get $result design]
    set supply [expr {[supply_current $design {}] * 1e3}]
    lappend lines "" [format "supply current %.3f mA, output current %.1f uA a side, OTA area %.0f um2, block estimate %.0f um2" \
        $supply [expr {1e6 * min([dict get $design currents tail] / 2.0, [dict get $design currents branch])}] \
        [dict get $design area_um2] [dict get $design block_area_um2]]
    if {[dict exists $result crossings]} {
        lappend lines "" [crossings_report [dict get $result crossings]]
    }
    return [join $lines \n]
}

# Worst crossing of each row against its limit less the margin
proc ::ortho::sizer::crossings_report {crossed} {
    set units {supply_current mA output_current uA dc_gain dB diff_phase_margin deg cm_phase_margin deg
        nonlinearity % hold_noise mV reset_residue uV}
    set lines [list [format "%-20s %-18s %12s %12s  %s" "row at crossings" "worst crossing" value need verdict]]
    dict for {row item} [dict get $crossed worst] {
        lassign $item name value need met
        set scale [expr {$row eq "output_current" ? 1e6 : 1.0}]
        lappend lines [format "%-20s %-18s %12.4g %12.4g  %s %s" $row $name [expr {$value * $scale}] \
            [expr {$need * $scale}] [dict get $units $row] [expr {$met ? "met" : "MISSED"}]]
    }
    dict for {name reason} [dict get $crossed failed] {
        lappend lines [format "%-20s %-18s %s" headroom $name $reason]
    }
    return [join $lines \n]
}
