package provide ortho::lookup 1.0
package require ortho::tables
package require ortho::runs

namespace eval ::ortho::lookup {
    namespace export load at table_path

    # Columns every table must hold, and how each is interpolated along VGS
    variable logarithmic {id_w gm_gds sid_w sfl_w}
    variable linear {cgg_w cgd_w cdb_w csb_w gmb_gm cgg_sch_w cgd_sch_w}

    # Form of a quantity between nodes: {across L and VSB, across VDS}, value
    # for those not named. Across VDS the current runs close to linear down to
    # VDS = 0 and the flicker density as its square, while gds, Cgd and the thermal
    # density stay finite there and fall steeply at the knee.
    variable forms {
        id_w {log value} gds_w {log log} sid_w {log log} sfl_w {log root} cgd_w {value log} cgd_sch_w {value log}
    }
    variable header_keys {device corner process temp finger_w junctions columns}

    # Loaded tables by path: header, grid and one list per column along VGS for each node
    variable tables
    array set tables {}

    # Quantities of one grid node at one gm/ID, kept because sizing asks for the same ones often
    variable memo
    array set memo {}
}

proc ::ortho::lookup::table_path {folder device corner} {
    return [file join $folder [ortho::tables::file_name $device $corner]]
}

# LOADING
proc ::ortho::lookup::load {path} {
    variable tables
    variable header_keys
    variable logarithmic
    variable linear
    if {[info exists tables($path)]} {
        return $path
    }
    if {![file exists $path]} {
        error "device table $path does not exist (ortho-sizer tables writes it)"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # HEADER
    set header [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set key [lindex [split $line] 0]
        if {$key ni $header_keys} {
            error "$path line $number: expected a header key ([join $header_keys {, }]), got '$line'"
        }
        dict set header $key [lrange [split $line] 1 end]
        if {$key eq "columns"} break
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "$path: header key '$key' is missing"
        }
    }
    set columns [dict get $header columns]
    foreach name [list l vgs vds vsb gm_id {*}$logarithmic {*}$linear] {
        if {$name ni $columns} {
            error "$path: column '$name' is missing"
        }
    }
    set count [llength $columns]

    # ROWS
    # Rows run through vgs fastest, then vsb, vds and l, as the table writer orders them.
    set data [dict create]
    set axes [dict create l {} vds {} vsb {} vgs {}]
    set rows 0
    foreach line [lrange $lines $number end] {
        incr number
        if {$line eq ""} continue
        set values [split $line]
        if {[llength $values] != $count} {
            error "$path line $number: expected $count values, got [llength $values]"
        }
        set bad [ortho::runs::not_finite $values]
        if {$bad ne ""} {
            error "$path line $number: '$bad' is not a number"
        }
        set row [dict create]
        foreach name $columns value $values {
            dict set row $name $value
        }
        set node [list [dict get $row l] [dict get $row vds] [dict get $row vsb]]
        foreach name [list vgs gm_id {*}$logarithmic {*}$linear] {
            dict lappend data [list {*}$node $name] [dict get $row $name]
        }
        foreach axis {l vds vsb vgs} {
            set value [dict get $row $axis]
            if {[lindex [dict get $axes $axis] end] != $value} {
                dict lappend axes $axis $value
            }
        }
        incr rows
    }

    # GRID
    # Each axis is read back in the order the rows give it, and must rise.
    set grid [dict create]
    foreach axis {l vds vsb vgs} {
        set values [lsort -real -unique [dict get $axes $axis]]
        if {[llength $values] < 2} {
            error "$path: the $axis axis has fewer than two points"
        }
        dict set grid $axis $values
    }
    set expected 1
    foreach axis {l vds vsb vgs} {
        set expected [expr {$expected * [llength [dict get $grid $axis]]}]
    }
    if {$rows != $expected} {
        error "$path: $rows rows do not fill the grid of $expected points"
    }
    set vgs_axis [dict get $grid vgs]
    foreach l [dict get $grid l] {
        foreach vds [dict get $grid vds] {
            foreach vsb [dict get $grid vsb] {
                set key [list $l $vds $vsb vgs]
                if {![dict exists $data $key] || [dict get $data $key] ne $vgs_axis} {
                    error "$path: the node l $l vds $vds vsb $vsb is not one rising vgs sweep"
                }
                foreach name [list {*}$logarithmic gm_id] {
                    foreach value [dict get $data [list $l $vds $vsb $name]] {
                        if {$value <= 0} {
                            error "$path: $name $value at l $l vds $vds vsb $vsb is not positive"
                        }
                    }
                }
            }
        }
    }
    set tables($path) [dict create header $header grid $grid data $data]
    return $path
}

proc ::ortho::lookup::header {path key} {
    variable tables
    return [dict get $tables([load $path]) header $key]
}

proc ::ortho::lookup::grid {path axis} {
    variable tables
    return [dict get $tables([load $path]) grid $axis]
}

# INTERPOLATION
# Lower index and fraction of value on a rising axis, or an error off the axis
proc ::ortho::lookup::bracket {axis value name unit {scale linear}} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$name $value $unit is off the table grid ($low to $high $unit); the lookup never extrapolates"
    }
    set index [lsearch -sorted -real -bisect $axis $value]
    set index [expr {min(max($index, 0), [llength $axis] - 2)}]
    set x0 [lindex $axis $index]
    set x1 [lindex $axis $index+1]
    if {$scale eq "log"} {
        set fraction [expr {log(double($value) / $x0) / log(double($x1) / $x0)}]
    } else {
        set fraction [expr {($value - $x0) / double($x1 - $x0)}]
    }
    return [list $index [expr {min(max($fraction, 0.0), 1.0)}]]
}

# gm/ID falls with VGS above its peak. The peak is the first maximum met walking
# down from the top of the sweep, because below about 1 fA the PSP model gives
# gm/ID far above q/kT. Returns {least greatest peak_index}.
proc ::ortho::lookup::node_reach {path node} {
    variable tables
    set gm_id [dict get $tables($path) data [list {*}$node gm_id]]
    set peak [expr {[llength $gm_id] - 1}]
    while {$peak > 0 && [lindex $gm_id $peak-1] > [lindex $gm_id $peak]} {
        incr peak -1
    }
    return [list [lindex $gm_id end] [lindex $gm_id $peak] $peak]
}

# Every quantity of one node at a gm/ID on its falling branch
proc ::ortho::lookup::node_at {path node target} {
    variable tables
    variable logarithmic
    variable linear
    variable memo
    set key [list $path $node $target]
    if {[info exists memo($key)]} {
        return $memo($key)
    }
    set data [dict get $tables($path) data]
    set gm_id [dict get $data [list {*}$node gm_id]]
    lassign [node_reach $path $node] least greatest peak
    if {$target > $greatest || $target < $least} {
        set memo($key) ""
        return ""
    }
    set branch [lrange $gm_id $peak end]
    set index [lsearch -sorted -decreasing -real -bisect $branch $target]
    set index [expr {min(max($index, 0), [llength $branch] - 2)}]
    set g0 [lindex $branch $index]
    set g1 [lindex $branch $index+1]
    set fraction [expr {$g0 == $g1 ? 0.0 : ($g0 - $target) / ($g0 - $g1)}]
    set index [expr {$index + $peak}]

    set vgs [dict get $data [list {*}$node vgs]]
    set result [dict create vgs [expr {[lindex $vgs $index] * (1 - $fraction) + [lindex $vgs $index+1] * $fraction}]]
    foreach name $logarithmic {
        set values [dict get $data [list {*}$node $name]]
        dict set result $name [expr {exp(log([lindex $values $index]) * (1 - $fraction) + log([lindex $values $index+1]) * $fraction)}]
    }
    foreach name $linear {
        set values [dict get $data [list {*}$node $name]]
        dict set result $name [expr {[lindex $values $index] * (1 - $fraction) + [lindex $values $index+1] * $fraction}]
    }
    dict set result gds_w [expr {$target * [dict get $result id_w] / [dict get $result gm_gds]}]
    set memo($key) [dict remove $result gm_gds]
    return $memo($key)
}

# The grid nodes around (l, vds, vsb), each as {node weight l_index vds_index}, weight
# being its share in VSB. Across L and VDS two points on each side are taken, for
# the cubic below.
proc ::ortho::lookup::corners_of {path l vds vsb} {
    lassign [bracket [grid $path l] $l l um log] il fl
    lassign [bracket [grid $path vds] $vds vds V] ivds fvds
    lassign [bracket [grid $path vsb] $vsb vsb V] ivsb fvsb
    lassign [span $il $fl [llength [grid $path l]]] first_l last_l
    lassign [span $ivds $fvds [llength [grid $path vds]]] first_vds last_vds
    set result {}
    for {set li $first_l} {$li <= $last_l} {incr li} {
        for {set di $first_vds} {$di <= $last_vds} {incr di} {
            foreach {db wb} [list 0 [expr {1 - $fvsb}] 1 $fvsb] {
                set node [list [lindex [grid $path l] $li] [lindex [grid $path vds] $di] \
                    [lindex [grid $path vsb] $ivsb+$db]]
                lappend result [list $node $wb $li $di]
            }
        }
    }
    return $result
}

# Indices that the cubic takes around a point: one node when the point sits on it
proc ::ortho::lookup::span {index fraction count} {
    if {$fraction < 1e-12} {
        return [list $index $index]
    }
    if {$fraction > 1 - 1e-12} {
        return [list [expr {$index + 1}] [expr {$index + 1}]]
    }
    return [list [expr {max($index - 1, 0)}] [expr {min($index + 2, $count - 1)}]]
}

# gm/ID range that all the nodes reach: {least greatest}
proc ::ortho::lookup::reach {path nodes} {
    set least -1e300
    set greatest 1e300
    foreach item $nodes {
        lassign [node_reach $path [lindex $item 0]] low high
        set least [expr {max($least, $low)}]
        set greatest [expr {min($greatest, $high)}]
    }
    return [list $least $greatest]
}

# Monotone cubic (Fritsch and Carlson) through rising xs at x. Current and gds
# bend the other way below saturation than above it, and a straight line between
# two VDS points reads one of them 5 % off.
proc ::ortho::lookup::pchip {xs ys x} {
    set count [llength $xs]
    set segment [expr {min(max([lsearch -sorted -real -bisect $xs $x], 0), $count - 2)}]
    set slopes {}
    set widths {}
    for {set index 0} {$index < $count - 1} {incr index} {
        set width [expr {double([lindex $xs $index+1] - [lindex $xs $index])}]
        lappend widths $width
        lappend slopes [expr {([lindex $ys $index+1] - [lindex $ys $index]) / $width}]
    }
    set derivatives {}
    foreach node [list $segment [expr {$segment + 1}]] {
        if {$node == 0} {
            lappend derivatives [lindex $slopes 0]
        } elseif {$node == $count - 1} {
            lappend derivatives [lindex $slopes end]
        } else {
            set left [lindex $slopes $node-1]
            set right [lindex $slopes $node]
            if {$left * $right <= 0} {
                lappend derivatives 0.0
            } else {
                set w1 [expr {2 * [lindex $widths $node] + [lindex $widths $node-1]}]
                set w2 [expr {[lindex $widths $node] + 2 * [lindex $widths $node-1]}]
                lappend derivatives [expr {($w1 + $w2) / ($w1 / $left + $w2 / $right)}]
            }
        }
    }
    set h [lindex $widths $segment]
    set t [expr {($x - [lindex $xs $segment]) / $h}]
    lassign $derivatives d0 d1
    set y0 [lindex $ys $segment]
    set y1 [lindex $ys $segment+1]
    return [expr {(2*$t**3 - 3*$t**2 + 1) * $y0 + ($t**3 - 2*$t**2 + $t) * $h * $d0
        + (-2*$t**3 + 3*$t**2) * $y1 + ($t**3 - $t**2) * $h * $d1}]
}

proc ::ortho::lookup::through {xs ys x} {
    if {[llength $xs] == 1} {
        return [lindex $ys 0]
    }
    return [pchip $xs $ys $x]
}

proc ::ortho::lookup::form {name axis} {
    variable forms
    if {![dict exists $forms $name]} {
        return value
    }
    return [lindex [dict get $forms $name] [expr {$axis eq "vds"}]]
}

proc ::ortho::lookup::convert {value from to} {
    switch -- $from {
        log {set value [expr {exp($value)}]}
        root {set value [expr {$value ** 2}]}
    }
    switch -- $to {
        log {set value [expr {log($value)}]}
        root {set value [expr {sqrt($value)}]}
    }
    return $value
}

# Interpolated quantities at equal gm/ID, per metre of width: linear in VSB, then
# cubic in VDS, then cubic in log L
proc ::ortho::lookup::blend {path nodes gm_id l vds} {
    set sums [dict create]
    foreach item $nodes {
        lassign $item node weight li di
        set values [node_at $path $node $gm_id]
        if {$values eq ""} {
            error "gm/ID $gm_id S/A is not reached at l [lindex $node 0] um, vds [lindex $node 1] V, vsb [lindex $node 2] V"
        }
        dict for {name value} $values {
            set value [convert $value value [form $name l]]
            set key [list $name $li $di]
            dict set sums $key [expr {[dict exists $sums $key] ? [dict get $sums $key] + $weight * $value : $weight * $value}]
        }
    }

    set l_axis [grid $path l]
    set vds_axis [grid $path vds]
    set by_length [dict create]
    dict for {key value} $sums {
        lassign $key name li di
        dict lappend by_length [list $name $li] [lindex $vds_axis $di] \
            [convert $value [form $name l] [form $name vds]]
    }
    set by_name [dict create]
    dict for {key pairs} $by_length {
        lassign $key name li
        set value [through {*}[columns $pairs] $vds]
        dict lappend by_name $name [expr {log([lindex $l_axis $li])}] \
            [convert $value [form $name vds] [form $name l]]
    }

    set result [dict create gm_id $gm_id]
    dict for {name pairs} $by_name {
        set value [through {*}[columns $pairs] [expr {log($l)}]]
        dict set result $name [convert $value [form $name l] value]
    }
    dict set result gm_gds [expr {$gm_id * [dict get $result id_w] / [dict get $result gds_w]}]
    return $result
}

# {x y x y ...} as {xs ys}
proc ::ortho::lookup::columns {pairs} {
    set xs {}
    set ys {}
    foreach {x y} $pairs {
        lappend xs $x
        lappend ys $y
    }
    return [list $xs $ys]
}

# VGS falls as gm/ID rises, so bisection on gm/ID finds a VGS
proc ::ortho::lookup::solve_vgs {path nodes l vds vgs} {
    lassign [reach $path $nodes] least greatest
    if {$least >= $greatest} {
        error "no gm/ID is reached at all the grid nodes around this point"
    }
    set bottom [dict get [blend $path $nodes $greatest $l $vds] vgs]
    set top [dict get [blend $path $nodes $least $l $vds] vgs]
    if {$vgs < $bottom - 1e-9 || $vgs > $top + 1e-9} {
        error "vgs $vgs V is outside the [format %.4f $bottom] to [format %.4f $top] V in which gm/ID falls with VGS at this point"
    }
    set low $least
    set high $greatest
    for {set step 0} {$step < 45} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [blend $path $nodes $middle $l $vds] vgs] > $vgs} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# LOOKUP
# Figures of a device of width w (um) at one point, VGS or gm/ID given.
proc ::ortho::lookup::at {path l vds vsb w args} {
    set given [dict create {*}$args]
    load $path
    if {[dict size $given] != 1 || !([dict exists $given vgs] || [dict exists $given gm_id])} {
        error "give exactly one of vgs and gm_id"
    }
    if {$w <= 0} {
        error "w $w um is not positive"
    }
    set nodes [corners_of $path $l $vds $vsb]
    if {[dict exists $given vgs]} {
        set vgs [dict get $given vgs]
        bracket [grid $path vgs] $vgs vgs V
        set gm_id [solve_vgs $path $nodes $l $vds $vgs]
    } else {
        set gm_id [dict get $given gm_id]
        lassign [reach $path $nodes] least greatest
        if {$gm_id < $least || $gm_id > $greatest} {
            error "gm/ID $gm_id S/A is outside the [format %.3f $least] to [format %.3f $greatest] S/A that every grid node around this point reaches"
        }
    }
    set per_metre [blend $path $nodes $gm_id $l $vds]

    set width [expr {$w * 1e-6}]
    set id [expr {[dict get $per_metre id_w] * $width}]
    set gm [expr {$gm_id * $id}]
    set gds [expr {$gm / [dict get $per_metre gm_gds]}]
    set cgg [expr {[dict get $per_metre cgg_w] * $width}]
    return [dict create \
        vgs [dict get $per_metre vgs] \
        id $id gm $gm gds $gds gmb [expr {$gm * [dict get $per_metre gmb_gm]}] \
        gm_id $gm_id gm_gds [dict get $per_metre gm_gds] \
        ft [expr {$gm / (2.0 * acos(-1.0) * $cgg)}] \
        id_w [dict get $per_metre id_w] \
        cgg $cgg \
        cgd [expr {[dict get $per_metre cgd_w] * $width}] \
        cgg_sch [expr {[dict get $per_metre cgg_sch_w] * $width}] \
        cgd_sch [expr {[dict get $per_metre cgd_sch_w] * $width}] \
        cdb [expr {[dict get $per_metre cdb_w] * $width}] \
        csb [expr {[dict get $per_metre csb_w] * $width}] \
        sid [expr {[dict get $per_metre sid_w] * $width}] \
        sfl [expr {[dict get $per_metre sfl_w] * $width}]]
}

# Quantities per metre of width at each of a rising list of gm/ID values, for
# callers that interpolate along gm/ID themselves. A value that some grid node
# around the point does not reach is left out.
proc ::ortho::lookup::curve {path l vds vsb gm_ids} {
    load $path
    set nodes [corners_of $path $l $vds $vsb]
    lassign [reach $path $nodes] least greatest
    set result {}
    foreach gm_id $gm_ids {
        if {$gm_id < $least || $gm_id > $greatest} continue
        lappend result [blend $path $nodes $gm_id $l $vds]
    }
    return $result
}

# Units of the figures that `at` returns
proc ::ortho::lookup::units {} {
    return {vgs V id A gm S gds S gmb S gm_id S/A gm_gds {} ft Hz id_w A/m cgg F cgd F cgg_sch F cgd_sch F cdb F csb F
        sid A^2/Hz sfl A^2/Hz}
}
