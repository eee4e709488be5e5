# The input_pair cell: two rows of shared-diffusion fingers, each the other's
# mirror image, in a closed guard ring, with its nets on a Metal3 spine at the
# left. Every line runs the height of the ring, so that a cell above or below
# can continue it. Returns the cell's outer upper right {x1 y1}; the lower
# left is at the origin.
proc draw_pair_cell {params} {
    set device [dict get $params device]
    set w [ortho::rows::check_width [dict get $params w]]
    set rows [ortho::pair::rows [dict get $params fingers]]
    set family [dict create device $device l [dict get $params l] w $w rows $rows]
    draw::prepare [list $family]
    draw::reset
    load input_pair -silent
    set spine_end [draw::spine [lmap net [ortho::pair::ports] {list $net $draw::line_w}] 0.0]
    set x0 [expr {$spine_end + $draw::spine_gap}]
    set kind [expr {$device eq "sg13_hv_pmos" ? "pmos" : "nmos"}]
    lassign [draw::group [list $family] $kind b $x0 0.0] x1 y1 tracks
    draw::tracks $tracks
    set extra {}
    foreach net [ortho::pair::ports] {
        dict set extra $net [list 0.5 [expr {$y1 - 0.5}]]
    }
    draw::lines $extra
    draw::ports [ortho::pair::ports] 0 0 $x1 $y1
    return [list $x1 $y1]
}
