package provide ortho::tables 1.0
package require ortho::limits
package require ortho::crossings
package require ortho::runs

namespace eval ::ortho::tables {
    namespace export grid decks build

    # GRID
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    # The plan's grid with L 0.5 um and VDS 0.01, 0.15 and 2.9 V added, where the
    # lookup missed 5 % in gds and where a conducting switch sits
    variable lengths {
        sg13_hv_nmos {0.45 0.5 0.6 0.8 1.0 1.5 2 3 4 5}
        sg13_hv_pmos {0.40 0.5 0.6 0.8 1.0 1.5 2 3 4 5}
    }
    variable vgs_step 0.025
    variable vgs_max 3.3
    variable vds {0.01 0.1 0.15 0.2 0.25 0.3 0.4 0.6 0.8 1.2 1.65 2.5 2.9 3.3}
    variable vsb {0 0.25 0.5 0.75 1.0 1.25 1.5 1.75 2.0}

    # FINGER AS DRAWN (um)
    # The kit's Magic generator gives a single-gate finger 0.34 um of diffusion
    # on each side of the gate, and every finger of ours has its own diffusion.
    variable finger_w 2.0
    variable diffusion 0.34

    variable columns {l vgs vds vsb id_w gm_id gm_gds ft cgg_w cgd_w cdb_w csb_w sid_w sfl_w gmb_gm cgg_sch_w cgd_sch_w}

    # Operating-point values of the kit's PSP device that a sweep writes, in this order
    variable saved {ids gm gds cgg cgsol cgdol lp_cgbov cgd cjd cjs sid sfl gmb}
    # The schematic's fingers take the kit's pre_layout=1, whose longer charge
    # length and overlaps stand in for wiring: a second finger gives their
    # gate capacitances, which are 30 to 50 % above the drawn ones at short L.
    variable saved_schematic {cgg cgsol cgdol lp_cgbov cgd}
}

# Source and drain area and perimeter of one drawn finger, as SPICE values
proc ::ortho::tables::junctions {} {
    variable finger_w
    variable diffusion
    set area [expr {$finger_w * $diffusion}]
    set perimeter [expr {2.0 * ($finger_w + $diffusion)}]
    return [dict create as [format %gp $area] ad [format %gp $area] \
        ps [format %gu $perimeter] pd [format %gu $perimeter]]
}

# One finger of the kit device on nets d g s b, drawn as the layout draws it
proc ::ortho::tables::finger {name device l nets {pre_layout 0}} {
    variable finger_w
    set geometry ""
    dict for {key value} [junctions] {
        append geometry " $key=$value"
    }
    return "$name [join $nets] $device w=[format %gu $finger_w] l=[format %gu $l] ng=1$geometry pre_layout=$pre_layout"
}

proc ::ortho::tables::model_line {process} {
    return ".lib cornerMOShv.lib mos_$process"
}

# Signs that put a device's magnitudes VGS, VDS and VSB on its terminals
proc ::ortho::tables::polarity {device} {
    switch -- $device {
        sg13_hv_nmos {return 1}
        sg13_hv_pmos {return -1}
        default {error "no table for device '$device' (known: sg13_hv_nmos, sg13_hv_pmos)"}
    }
}

proc ::ortho::tables::signed {values sign} {
    set result {}
    foreach value $values {
        lappend result [expr {$value == 0 ? 0 : $sign * $value}]
    }
    return $result
}

proc ::ortho::tables::vgs_points {} {
    variable vgs_step
    variable vgs_max
    return [expr {int(round($vgs_max / $vgs_step)) + 1}]
}

# Sweep deck of one device at one corner and one length
proc ::ortho::tables::deck {device corner l} {
    variable vds
    variable vsb
    variable vgs_step
    variable vgs_max
    variable saved
    variable saved_schematic
    set sign [polarity $device]
    set probes {}
    foreach name $saved {
        lappend probes "@n.xm.n${device}\[$name\]"
    }
    foreach name $saved_schematic {
        lappend probes "@n.xs.n${device}\[$name\]"
    }
    set lines {}
    lappend lines "* $device table sweep at [dict get $corner name], l = $l um"
    lappend lines [model_line [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "vg g 0 0"
    lappend lines "vd d 0 0"
    lappend lines "vb b 0 0"
    lappend lines [finger xm $device $l {d g 0 b}]
    lappend lines [finger xs $device $l {d g 0 b} 1]
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set appendwrite"
    lappend lines "save [join $probes]"
    lappend lines "foreach drain [signed $vds $sign]"
    lappend lines "  alter vd dc = \$drain"
    lappend lines "  foreach bulk [signed $vsb [expr {-$sign}]]"
    lappend lines "    alter vb dc = \$bulk"
    lappend lines "    dc vg 0 [expr {$sign * $vgs_max}] [expr {$sign * $vgs_step}]"
    lappend lines "    wrdata sweep.txt [join $probes]"
    lappend lines "    destroy all"
    lappend lines "  end"
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# ASSEMBLY
# Rows of one sweep output, with the device's figures per metre of width
proc ::ortho::tables::sweep_rows {folder l} {
    variable vds
    variable vsb
    variable vgs_step
    variable saved
    variable saved_schematic
    variable finger_w
    set path [file join $folder sweep.txt]
    if {![file exists $path]} {
        error "$folder wrote no sweep.txt"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set points [vgs_points]
    set expected [expr {[llength $vds] * [llength $vsb] * $points}]
    if {[llength $lines] != $expected} {
        error "$path holds [llength $lines] rows, not the $expected of the grid"
    }

    set width [expr {$finger_w * 1e-6}]
    set two_pi [expr {2.0 * acos(-1.0)}]
    set rows {}
    set index 0
    foreach drain $vds {
        foreach bulk $vsb {
            for {set step 0} {$step < $points} {incr step} {
                set line [lindex $lines $index]
                incr index
                set values [lrange $line 1 end]
                set count [expr {[llength $saved] + [llength $saved_schematic]}]
                if {[llength $values] != $count} {
                    error "$path row $index: expected $count values, got '$line'"
                }
                set bad [ortho::runs::not_finite $line]
                if {$bad ne ""} {
                    error "$path row $index: '$bad' is not a number"
                }
                lassign $values ids gm gds cgg cgsol cgdol cgbov cgd cjd cjs sid sfl gmb \
                    cgg_sch cgsol_sch cgdol_sch cgbov_sch cgd_sch
                set gate [expr {$step * $vgs_step}]
                if {abs(abs([lindex $line 0]) - $gate) > 1e-6} {
                    error "$path row $index: gate at [lindex $line 0] V, expected $gate V"
                }
                set ids [expr {abs($ids)}]
                set gm [expr {abs($gm)}]
                set gds [expr {abs($gds)}]
                set gmb [expr {abs($gmb)}]
                if {$ids <= 0 || $gm <= 0 || $gds <= 0 || $sid <= 0 || $sfl <= 0} {
                    error "$path row $index: ID, gm, gds and noise must be positive, got '$line'"
                }
                set total_cgg [expr {$cgg + $cgsol + $cgdol + $cgbov}]
                lappend rows [format "%g %.4f %g %g %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" \
                    $l $gate $drain $bulk \
                    [expr {$ids / $width}] [expr {$gm / $ids}] [expr {$gm / $gds}] \
                    [expr {$gm / ($two_pi * $total_cgg)}] \
                    [expr {$total_cgg / $width}] [expr {($cgd + $cgdol) / $width}] \
                    [expr {$cjd / $width}] [expr {$cjs / $width}] \
                    [expr {$sid / $width}] [expr {$sfl / $width}] [expr {$gmb / $gm}] \
                    [expr {($cgg_sch + $cgsol_sch + $cgdol_sch + $cgbov_sch) / $width}] \
                    [expr {($cgd_sch + $cgdol_sch) / $width}]]
            }
        }
    }
    return $rows
}

proc ::ortho::tables::header {device corner} {
    variable finger_w
    variable columns
    set geometry {}
    dict for {key value} [junctions] {
        lappend geometry $key=$value
    }
    set lines {}
    lappend lines "# device table written by ortho-sizer tables"
    lappend lines "device $device"
    lappend lines "corner [dict get $corner name]"
    lappend lines "process [dict get $corner process]"
    lappend lines "temp [dict get $corner temp]"
    lappend lines "finger_w [format %g [expr {$finger_w * 1e-6}]]"
    lappend lines "junctions [join $geometry]"
    lappend lines "columns [join $columns]"
    return [join $lines \n]
}

proc ::ortho::tables::file_name {device corner_name} {
    return ${device}_$corner_name.tab
}

# Every table: decks into runs/, tables into out/. A failed build leaves the
# tables of the last good one. The crossings add the ends of the temperature
# range that no corner of the limits holds.
proc ::ortho::tables::build {limits out runs jobs} {
    variable devices
    variable lengths
    set corners [ortho::crossings::table_sets $limits]

    set folders {}
    set plan {}
    foreach device $devices {
        foreach corner $corners {
            set name [dict get $corner name]
            foreach l [dict get $lengths $device] {
                set folder [file join $runs ${device}_${name}_l$l]
                ortho::runs::prepare $folder [deck $device $corner $l]
                lappend folders $folder
                dict lappend plan [list $device $name] [list $folder $l]
            }
        }
    }

    ortho::runs::run_or_fail $folders $jobs sweeps

    set scratch $out.part
    file delete -force $scratch
    file mkdir $scratch
    set written {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach device $devices {
            set rows {}
            foreach job [dict get $plan [list $device $name]] {
                lassign $job folder l
                lappend rows {*}[sweep_rows $folder $l]
            }
            set path [file join $scratch [file_name $device $name]]
            set channel [open $path w]
            puts $channel [header $device $corner]
            puts $channel [join $rows \n]
            close $channel
            lappend written [file_name $device $name]
        }
    }
    foreach folder $folders {
        file delete [file join $folder sweep.txt]
    }
    file delete -force $out
    file rename $scratch $out
    return $written
}

proc ::ortho::tables::finger_width {} {
    variable finger_w
    return $finger_w
}
