package provide ortho::ota 1.0
package require ortho::pair
package require ortho::tables
package require ortho::ota_layout

namespace eval ::ortho::ota {
    namespace export cell pair_params ports

    variable ports {
        {in_p in} {in_n in} {out_p out} {out_n out} {vcmfb in} {ibias inout} {vdd inout} {vss inout}
    }
}

proc ::ortho::ota::ports {} {
    variable ports
    return [lmap port $ports {lindex $port 0}]
}

# Parameters of the input_pair cell of a sizing
proc ::ortho::ota::pair_params {design} {
    return [dict create device sg13_hv_pmos w [ortho::tables::finger_width] \
        l [dict get $design roles pair l] fingers [dict get $design roles pair fingers]]
}

# One kit device for each finger, so that the schematic and the layout count
# the same devices
proc ::ortho::ota::fingers {prefix count model l d g s b} {
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend result [dict create kind mos name X$prefix$index model $model d $d g $g s $s b $b \
            w [ortho::tables::finger_width] l $l ng 1]
    }
    return $result
}

# The OTA as drawn, as an xschem cell description: its devices and the
# dummies at the row ends of its layout (ortho::ota_layout), which the
# layout shares diffusion with and so holds as devices
proc ::ortho::ota::cell {design} {
    set core [core $design]
    set plan [lindex [ortho::ota_layout::choose $core [pair_params $design]] 0]
    dict lappend core instances {*}[ortho::ota_layout::dummies $plan]
    return $core
}

# The folded-cascode core with its bias mirror, without dummies
proc ::ortho::ota::core {design} {
    variable ports
    set roles [dict get $design roles]
    set bias [dict get $design bias devices]
    set n sg13_hv_nmos
    set p sg13_hv_pmos
    foreach role {tail sink cascn cascp source} {
        set l($role) [dict get $roles $role l]
        set f($role) [dict get $roles $role fingers]
    }
    set cmfb [dict get $design cmfb_fingers]
    set fixed [expr {$f(sink) - $cmfb}]
    if {$fixed < 1} {
        error "the CMFB share leaves no folding sink finger on the bias"
    }

    # INPUT PAIR
    # Side A (gate in_p) drains into the folding node under out_n, so out_p
    # rises with in_p.
    set instances [list [dict create kind cell name XPAIR cell input_pair \
        pins {ga in_p gb in_n da fold_n db fold_p s tail b tail}]]
    lappend instances {*}[fingers TAIL $f(tail) $p $l(tail) tail vbt vdd vdd]

    # FOLDED BRANCHES
    foreach side {p n} {
        lappend instances {*}[fingers SINK[string toupper $side] $fixed $n $l(sink) fold_$side ibias vss vss]
        lappend instances {*}[fingers CMFB[string toupper $side] $cmfb $n $l(sink) fold_$side vcmfb vss vss]
        lappend instances {*}[fingers CASN[string toupper $side] $f(cascn) $n $l(cascn) out_$side vcn fold_$side vss]
        lappend instances {*}[fingers CASP[string toupper $side] $f(cascp) $p $l(cascp) out_$side vcp drop_$side vdd]
        lappend instances {*}[fingers SRC[string toupper $side] $f(source) $p $l(source) drop_$side vbp vdd vdd]
    }

    # BIAS
    foreach {name prefix d g s b} {
        ref          REF     ibias ibias vss vss
        source_feed  SFEED   vbp   ibias vss vss
        source_diode SDIODE  vbp   vbp   vdd vdd
        tail_feed    TFEED   vbt   ibias vss vss
        tail_diode   TDIODE  vbt   vbt   vdd vdd
        cascp_feed   CPFEED  vcp   ibias vss vss
        cascp_diode  CPDIODE vcp   vcp   vdd vdd
        cascn_feed   CNFEED  vcn   vbp   vdd vdd
        cascn_diode  CNDIODE vcn   vcn   vss vss
    } {
        set device [dict get $bias $name]
        lappend instances {*}[fingers $prefix [dict get $device fingers] [dict get $device device] \
            [dict get $device l] $d $g $s $b]
    }
    return [dict create cell ota ports $ports instances $instances]
}
