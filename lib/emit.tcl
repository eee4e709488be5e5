package provide ortho::emit 1.0
package require ortho::pair

namespace eval ::ortho::emit {
    namespace export input_pair_spice
}

proc ::ortho::emit::um {value} {
    return [format %gu $value]
}

# The cell's SPICE schematic, one kit device per drawn finger, dummies included
proc ::ortho::emit::input_pair_spice {params {source ""}} {
    set device [dict get $params device]
    set w [um [dict get $params w]]
    set l [um [dict get $params l]]
    set lines {}
    lappend lines "* input_pair, written by ortho-sizer from $source"
    lappend lines ".subckt input_pair [ortho::pair::ports]"
    set rows [ortho::pair::rows [dict get $params fingers]]
    set row_index 1
    foreach row $rows row_names [ortho::pair::names $rows] {
        lappend lines "* row $row_index: [join $row {}]"
        foreach role $row name $row_names {
            lappend lines "$name [ortho::pair::terminals $role] $device w=$w l=$l ng=1 m=1"
        }
        incr row_index
    }
    lappend lines ".ends input_pair"
    return [join $lines \n]\n
}
