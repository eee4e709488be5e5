package provide ortho::tile_figures 1.0
package require ortho::params
package require ortho::noise

namespace eval ::ortho::tile_figures {
    namespace export places agree farthest signoff_values linearity_rows spice_number cmim_devices \
        drawn_cf wiring_between kit_cmim shares reset_ktc against_hand

    variable linearity_figures {nonlinearity_pct gain_mv_per_pc zero_vd_v}
    variable boltzmann 1.380649e-23
    variable hand_tolerance 0.2    ;# held noise against its hand figure, either way
    # Plates of each Cf in the tile: the virtual ground and the OTA output
    variable cf_nets {a {vg_n out_p} b {vg_p out_n}}
    # Pre-charge switch on the virtual ground of each Cf, as the sizer names its resistance
    variable switch_of {a preset_high b preset_low}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# PRINTED FIGURES
# Decimal places of a printed number: 0.001157 has 6, 2.5e-3 has 4, 1e3 has -3
proc ::ortho::tile_figures::places {text} {
    if {![regexp {^[-+]?(\d*)\.?(\d*)(?:[eE]([-+]?\d+))?$} $text -> whole fraction exponent]
            || ![ortho::params::decimal $text]} {
        error "'$text' is not a printed number"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    return [expr {[string length $fraction] - [scan $exponent %d]}]
}

# A figure of signoff against the plain run's, in units of the last place of the
# finer print, since signoff's table drops trailing zeros:
# {difference D unit U units N pass 0|1}, one unit allowed for the rounding
proc ::ortho::tile_figures::agree {signoff plain} {
    set unit [expr {10.0 ** -max([places $signoff], [places $plain])}]
    set difference [expr {double($plain) - $signoff}]
    set units [expr {round(abs($difference) / $unit)}]
    return [dict create difference $difference unit $unit units $units pass [expr {$units <= 1}]]
}

# Row of the most units apart, the first on a tie
proc ::ortho::tile_figures::farthest {rows} {
    if {[llength $rows] == 0} {
        error "no figures to compare"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row units] > [dict get $best units]} {
            set best $row
        }
    }
    return $best
}

# Figures of signoff's table of values at one corner: BENCH.NAME -> value, each
# row taken to its figure by the rows of the configuration
proc ::ortho::tile_figures::signoff_values {path rows corner} {
    set text [ortho::params::read_text $path "signoff values table"]
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "signoff values table $path does not start with 'row,where,value,unit,netlist'"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            error "signoff values table $path: '$line' has [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {$where ne $corner} continue
        if {![dict exists $rows $row]} {
            error "signoff values table $path: row $row is not in the configuration"
        }
        if {![ortho::params::decimal $value]} {
            error "signoff values table $path: row $row has '$value', not a number"
        }
        set figure [dict get $rows $row figure]
        if {[dict exists $result $figure] && [dict get $result $figure] != $value} {
            error "signoff values table $path: rows of $figure give [dict get $result $figure] and $value"
        }
        dict set result $figure $value
    }
    if {[dict size $result] == 0} {
        error "signoff values table $path holds no row at $corner"
    }
    return $result
}

# The linearity figures of both runs, one row each:
# {figure F signoff S plain P difference D unit U units N pass 0|1}
proc ::ortho::tile_figures::linearity_rows {signoff plain} {
    variable linearity_figures
    set rows {}
    foreach figure $linearity_figures {
        if {![dict exists $signoff linearity.$figure]} {
            error "signoff gave no linearity.$figure"
        }
        if {![dict exists $plain $figure]} {
            error "the plain run's post script printed no $figure"
        }
        set signoff_value [dict get $signoff linearity.$figure]
        set plain_value [dict get $plain $figure]
        lappend rows [dict merge [dict create figure $figure signoff $signoff_value plain $plain_value] \
            [agree $signoff_value $plain_value]]
    }
    return $rows
}

# DRAWN CF
proc ::ortho::tile_figures::spice_number {text} {
    variable suffixes
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$} $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $suffixes $suffix]}]
    return [expr {$number * $scale}]
}

# cap_cmim devices of the integrator in an extracted netlist:
# {{name N plus P minus M l L w W} ..}, l and w in um
proc ::ortho::tile_figures::cmim_devices {text} {
    set cells [ortho::noise::subckts $text]
    if {![dict exists $cells integrator]} {
        error "the extracted netlist has no .subckt integrator"
    }
    set result {}
    foreach words [dict get $cells integrator lines] {
        set positional [lsearch -all -inline -not -glob $words *=*]
        if {[lindex $positional end] ne "cap_cmim"} continue
        set name [lindex $words 0]
        if {[llength $positional] != 4} {
            error "cap_cmim $name has [expr {[llength $positional] - 2}] nets, not 2"
        }
        set device [dict create name $name plus [lindex $positional 1] minus [lindex $positional 2]]
        foreach key {l w} {
            set found [lsearch -inline -glob $words $key=*]
            if {$found eq ""} {
                error "cap_cmim $name has no $key"
            }
            set value [spice_number [string range $found 2 end]]
            if {$value <= 0} {
                error "cap_cmim $name has $found, not a positive size"
            }
            dict set device $key [expr {$value * 1e6}]
        }
        lappend result $device
    }
    if {[llength $result] == 0} {
        error "the extracted integrator holds no cap_cmim"
    }
    return $result
}

# Each Cf from its devices with the kit's capacitance per um2 and per um of
# perimeter: side -> {units N area_um2 A perimeter_um P cf F}. A device with both
# plates on one net is shorted and left out (shorted counts them).
proc ::ortho::tile_figures::drawn_cf {devices area edge} {
    variable cf_nets
    set result [dict create shorted 0]
    dict for {side nets} $cf_nets {
        set units 0
        set total_area 0.0
        set perimeter 0.0
        foreach device $devices {
            set plates [lmap key {plus minus} {regsub {__.*$} [dict get $device $key] ""}]
            if {[lsort $plates] ne [lsort $nets]} continue
            incr units
            set total_area [expr {$total_area + [dict get $device l] * [dict get $device w]}]
            set perimeter [expr {$perimeter + 2.0 * ([dict get $device l] + [dict get $device w])}]
        }
        if {$units == 0} {
            error "no cap_cmim between [join $nets { and }], so Cf $side is not drawn"
        }
        dict set result $side [dict create units $units area_um2 $total_area perimeter_um $perimeter \
            cf [expr {$area * $total_area + $edge * $perimeter}]]
    }
    foreach device $devices {
        if {[regsub {__.*$} [dict get $device plus] ""] eq [regsub {__.*$} [dict get $device minus] ""]} {
            dict incr result shorted
        }
    }
    return $result
}

# Wiring capacitance (F) of an extracted netlist between two nets
proc ::ortho::tile_figures::wiring_between {text first second} {
    set cells [ortho::noise::subckts $text]
    if {![dict exists $cells integrator]} {
        error "the extracted netlist has no .subckt integrator"
    }
    set sum 0.0
    foreach words [dict get $cells integrator lines] {
        if {[string index [lindex $words 0] 0] ne "c"} continue
        set nets [lsort [lmap net [lrange $words 1 2] {regsub {__.*$} $net ""}]]
        if {$nets eq [lsort [list $first $second]]} {
            set sum [expr {$sum + [spice_number [lindex $words 3]]}]
        }
    }
    return $sum
}

# The kit's cap_cmim at a cap corner: cap_carea of the corner's library (F/um2,
# the model takes l and w in um) and CJSW of cmim_core (F/um): {area A edge E}
proc ::ortho::tile_figures::kit_cmim {models corner} {
    set path [file join $models cornerCAP.lib]
    set text [ortho::params::read_text $path "the kit's capacitor corners"]
    if {![regexp -nocase "\\n\\.lib\\s+cap_$corner\\s*\\n(.*?)\\n\\.endl\\s+cap_$corner" $text -> section]} {
        error "$path has no library cap_$corner"
    }
    if {![regexp -nocase -line {^\.param\s+cap_carea\s*=\s*(.+?)\s*$} $section -> expression]} {
        error "$path: library cap_$corner sets no cap_carea"
    }
    if {![regexp {^[0-9.eE+*/ -]+$} $expression] || [catch {expr $expression} area] || $area <= 0} {
        error "$path: cap_carea = '$expression' in cap_$corner is not a positive number"
    }

    set path [file join $models capacitors_mod.lib]
    set text [ortho::params::read_text $path "the kit's capacitor models"]
    if {![regexp -nocase -line {^\.model\s+cmim_core\s+c\s+\((.*)\)\s*$} $text -> model]} {
        error "$path has no model cmim_core"
    }
    if {![regexp -nocase {\mcj\s*=\s*cap_carea\M} $model]} {
        error "$path: cmim_core does not take CJ from cap_carea"
    }
    if {![regexp -nocase {\mcjsw\s*=\s*(\S+)} $model -> edge] || ![ortho::params::decimal $edge] || $edge <= 0} {
        error "$path: cmim_core has no CJSW that is a positive number"
    }
    return [dict create area [expr {double($area)}] edge [expr {double($edge)}]]
}

# HAND FIGURE
# Share of kT/Cf that each side's pre-charge switch of resistance R leaves across
# Cf when the far plate sits on the OTA output through 1/gm1: side -> R/(R + 1/gm1)
proc ::ortho::tile_figures::shares {predicted} {
    variable switch_of
    foreach key {gm1 ron} {
        if {![dict exists $predicted $key]} {
            error "the sizing predicts no $key at tt"
        }
    }
    set output [expr {1.0 / [dict get $predicted gm1]}]
    set result [dict create]
    dict for {side name} $switch_of {
        if {![dict exists $predicted ron $name]} {
            error "the sizing gives no resistance of the $name switch"
        }
        set resistance [dict get $predicted ron $name]
        dict set result $side [expr {$resistance / ($resistance + $output)}]
    }
    return $result
}

# Differential held noise (V rms) of both sides' reset: kT share / Cf, added in power
proc ::ortho::tile_figures::reset_ktc {cf shares kelvin} {
    variable boltzmann
    set power 0.0
    dict for {side share} $shares {
        if {![dict exists $cf $side cf]} {
            error "no drawn Cf of side $side"
        }
        set power [expr {$power + $boltzmann * $kelvin * $share / [dict get $cf $side cf]}]
    }
    return [expr {sqrt($power)}]
}

# Run against hand figure: {ratio R pass 0|1}
proc ::ortho::tile_figures::against_hand {measured hand} {
    variable hand_tolerance
    foreach value [list $measured $hand] {
        if {![ortho::params::decimal $value] || $value <= 0} {
            error "'$value' is not a positive figure to compare"
        }
    }
    set ratio [expr {double($measured) / $hand}]
    return [dict create ratio $ratio pass [expr {abs($ratio - 1.0) <= $hand_tolerance}]]
}
