package provide ortho::pair 1.0
package require ortho::rows

namespace eval ::ortho::pair {
    namespace export rows names terminals ports

    variable ports {ga gb da db s b}
}

# Rows of the pair: each row one segment of shared diffusion, the two sides in
# units of two fingers about the common source strip, spread so that each row
# is the other's mirror image and both sides share one centroid, with a dummy
# at both ends (ortho::rows). Returns rows of segments of fingers
# {member gate left right}, members A, B and dummy.
proc ::ortho::pair::rows {fingers} {
    if {![string is entier -strict $fingers] || $fingers < 1} {
        error "a side of the pair needs a positive whole number of fingers, not '$fingers'"
    }
    return [ortho::rows::plan [list [list A $fingers da ga s] [list B $fingers db gb s]] b [expr {max(2, $fingers)}]]
}

# Instance names in the same shape as the rows' fingers, shared by the layout
# and the schematic: XMA, XMB and XMD (dummies) counted across rows
proc ::ortho::pair::names {rows} {
    set counts [dict create A 0 B 0 D 0]
    set result {}
    foreach row $rows {
        set names {}
        foreach segment $row {
            foreach finger $segment {
                set role [dict get {A A B B dummy D} [lindex $finger 0]]
                dict incr counts $role
                lappend names XM$role[dict get $counts $role]
            }
        }
        lappend result $names
    }
    return $result
}

# Nets on the drain, gate, source and bulk of a finger {member gate left right}:
# a side's drain is the strip that is not s; a dummy's strips are both s
proc ::ortho::pair::terminals {finger} {
    lassign $finger member gate left right
    switch -- $member {
        A - B {
            set drain [expr {$left eq "s" ? $right : $left}]
            return [list $drain $gate s b]
        }
        dummy {return [list $left $gate $right b]}
        default {error "unknown finger member '$member'"}
    }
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
        set fingers [concat {*}$row]
        foreach finger $fingers name $row_names {
            lassign [terminals $finger] drain gate source bulk
            lappend instances [dict create kind mos name $name model [dict get $params device] \
                d $drain g $gate s $source b $bulk \
                w [dict get $params w] l [dict get $params l] ng 1]
        }
    }
    return [dict create cell input_pair ports $port_list instances $instances]
}
