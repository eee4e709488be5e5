package provide ortho::pair 1.0

namespace eval ::ortho::pair {
    namespace export rows names terminals ports

    variable ports {ga gb da db s b}
}

# Finger order of each row, left to right: A and B are the two sides, D a dummy.
# Rows alternate ABBA and BAAB so that both sides share one centroid.
proc ::ortho::pair::rows {fingers {count 2}} {
    set per_row [expr {$fingers / $count}]
    if {$fingers % $count != 0 || $per_row % 2 != 0} {
        error "$fingers fingers per side don't split into $count rows of ABBA groups"
    }
    set result {}
    for {set row 0} {$row < $count} {incr row} {
        if {$row % 2 == 0} {
            set group {A B B A}
        } else {
            set group {B A A B}
        }
        set order {}
        for {set index 0} {$index < $per_row / 2} {incr index} {
            lappend order {*}$group
        }
        lappend result [list D {*}$order D]
    }
    return $result
}

# Nets on the drain, gate, source and bulk of a finger
proc ::ortho::pair::terminals {role} {
    switch -- $role {
        A {return {da ga s b}}
        B {return {db gb s b}}
        D {return {b b b b}}
        default {error "unknown finger role '$role'"}
    }
}

# Instance names in the same shape as the rows, shared by the layout and the schematic
proc ::ortho::pair::names {rows} {
    set counts [dict create A 0 B 0 D 0]
    set result {}
    foreach row $rows {
        set names {}
        foreach role $row {
            dict incr counts $role
            lappend names XM$role[dict get $counts $role]
        }
        lappend result $names
    }
    return $result
}

proc ::ortho::pair::ports {} {
    variable ports
    return $ports
}

# Description of the cell for ortho::xschem, one kit device per drawn finger as in the SPICE schematic
proc ::ortho::pair::cell {params} {
    set directions {ga in gb in da out db out s inout b inout}
    set port_list {}
    foreach port [ports] {
        lappend port_list [list $port [dict get $directions $port]]
    }
    set rows [rows [dict get $params fingers]]
    set instances {}
    foreach row $rows row_names [names $rows] {
        foreach role $row name $row_names {
            lassign [terminals $role] drain gate source bulk
            lappend instances [dict create kind mos name $name model [dict get $params device] \
                d $drain g $gate s $source b $bulk \
                w [dict get $params w] l [dict get $params l] ng 1]
        }
    }
    return [dict create cell input_pair ports $port_list instances $instances]
}
