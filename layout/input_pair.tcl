# ortho-sizer passes the project root, the parameter file and the output paths in the environment
lappend auto_path [file join $env(ORTHO_ROOT) lib]
package require ortho::params
package require ortho::pair

set params [ortho::params::read_input_pair $env(ORTHO_PARAMS)]
set device [dict get $params device]
set cellname input_pair

# RULES AND PITCHES (um)
set grid        0.005
set diff_gap    0.60   ;# between the diffusions of neighbouring fingers
set track_width 0.32   ;# Metal3 tracks and Metal4 straps
set track_pitch 0.72
set via_size    0.30   ;# drawn via, holding one cut
set stripe      0.30   ;# Metal2 from a finger down or up to its track
set ring_width  0.62   ;# tap diffusion of the guard ring
set ring_cont   0.34   ;# contact strip inside the ring
set ring_margin 1.20   ;# from the outermost wiring to the ring
set well_over   0.62   ;# NWell beyond the ring (thick-oxide n-tap)

if {$device eq "sg13_hv_pmos"} {
    set tap_diff hvnsd
    set tap_cont hvnsc
} else {
    set tap_diff hvpsd
    set tap_cont hvpsc
}

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc via {layer x y} {
    set half [expr {$::via_size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Bounding box of the paint of some layers inside the current cell's box
proc paint_bbox {layers x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area $layers
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "no $layers found in the device cell"
    }
    return $found
}

# DEVICE CELL
load $cellname -silent
box values 0 0 0 0
magic::gencell sg13g2::$device probe \
    w [dict get $params w] l [dict get $params l] nf 1 m 1 \
    guard 0 topc 1 botc 0 viagate 0 doports 0
set devcell [instance list celldef probe]
select cell probe
delete

load $devcell -silent
select top cell
lassign [box values] cx0 cy0 cx1 cy1
set diffusion [paint_bbox {hvpdiff hvndiff hvpdc hvndc hvpfet hvnfet} $cx0 $cy0 $cx1 $cy1]
lassign $diffusion dx0 dy0 dx1 dy1
set xmid [expr {($dx0 + $dx1) / 2.0}]
set source_m2 [paint_bbox m2 $dx0 $dy0 $xmid $dy1]
set drain_m2  [paint_bbox m2 $xmid $dy0 $dx1 $dy1]
set gate_m1   [paint_bbox m1 $dx0 $dy1 $dx1 $cy1]
load $cellname -silent

set xs [expr {([lindex $source_m2 0] + [lindex $source_m2 2]) / 2.0}]
set xd [expr {([lindex $drain_m2 0] + [lindex $drain_m2 2]) / 2.0}]
set xg [expr {([lindex $gate_m1 0] + [lindex $gate_m1 2]) / 2.0}]
set sd_bottom [lindex $source_m2 1]
set gate_top  [lindex $gate_m1 3]
set gate_via  [expr {$gate_top + 0.45}]   ;# Via1 of the gate, clear of the source and drain Metal2
set finger_pitch [snap [expr {$dx1 - $dx0 + $diff_gap}]]

# PLACEMENT
set rows [ortho::pair::rows [dict get $params fingers]]
set sd_nets   {s da db b}   ;# below each row, nearest first
set gate_nets {ga gb b}     ;# above each row, nearest first
set strap_nets {ga gb s da db}

set columns [llength [lindex $rows 0]]
set straps_x0 0.0
set devices_x0 [expr {$straps_x0 + [llength $strap_nets] * $track_pitch + 1.0 - $dx0}]

set y 0.0
set tracks {}      ;# {net y} of every Metal3 track
set instances {}   ;# {name role x y}
foreach row $rows row_names [ortho::pair::names $rows] {
    # source and drain tracks below the row
    set channel_top [expr {$y + [llength $sd_nets] * $track_pitch}]
    set track_y {}
    set index 0
    foreach net $sd_nets {
        set ty [expr {$channel_top - ($index + 0.5) * $track_pitch}]
        dict set track_y sd:$net $ty
        lappend tracks [list $net $ty]
        incr index
    }
    set origin_y [expr {$channel_top + 0.4 - $sd_bottom}]
    set gate_channel [expr {$origin_y + $gate_via + $via_size / 2 + 0.4}]
    set index 0
    foreach net $gate_nets {
        set ty [expr {$gate_channel + ($index + 0.5) * $track_pitch}]
        dict set track_y g:$net $ty
        lappend tracks [list $net $ty]
        incr index
    }

    set column 0
    foreach role $row name $row_names {
        set origin_x [expr {$devices_x0 + $column * $finger_pitch}]
        box values 0 0 0 0
        getcell $devcell child 0 0 parent [snap $origin_x] [snap $origin_y]
        identify $name
        lappend instances [list $name $role $origin_x $origin_y]

        lassign [ortho::pair::terminals $role] drain_net gate_net source_net
        foreach {x net} [list $xs $source_net $xd $drain_net] {
            set sx [expr {$origin_x + $x}]
            set ty [dict get $track_y sd:$net]
            rect m2 [expr {$sx - $stripe / 2}] [expr {$ty - $via_size / 2}] \
                [expr {$sx + $stripe / 2}] [expr {$origin_y + $sd_bottom + 0.1}]
            via via2 $sx $ty
        }
        set gx [expr {$origin_x + $xg}]
        set ty [dict get $track_y g:$gate_net]
        set vy [expr {$origin_y + $gate_via}]
        rect m1 [expr {$gx - $stripe / 2}] [expr {$origin_y + $gate_top - 0.1}] \
            [expr {$gx + $stripe / 2}] $vy
        via via1 $gx $vy
        rect m2 [expr {$gx - $stripe / 2}] $vy [expr {$gx + $stripe / 2}] [expr {$ty + $via_size / 2}]
        via via2 $gx $ty
        incr column
    }
    set y [expr {$gate_channel + [llength $gate_nets] * $track_pitch}]
}
set top_y $y
set devices_x1 [expr {$devices_x0 + ($columns - 1) * $finger_pitch + $dx1}]

# GUARD RING
set ring_x0 [expr {$straps_x0 - $ring_margin - $ring_width}]
set ring_x1 [expr {$devices_x1 + $ring_margin + $ring_width}]
set ring_y0 [expr {0.0 - $ring_margin - $ring_width}]
set ring_y1 [expr {$top_y + $ring_margin + $ring_width}]

proc draw_ring {x0 y0 x1 y1} {
    set w $::ring_width
    set inset [expr {($w - $::ring_cont) / 2.0}]
    foreach side [list \
            [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
            [list $x0 [expr {$y1 - $w}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $w}] $y1] \
            [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        lassign $side sx0 sy0 sx1 sy1
        rect $::tap_diff $sx0 $sy0 $sx1 $sy1
        rect $::tap_cont [expr {$sx0 + $inset}] [expr {$sy0 + $inset}] \
            [expr {$sx1 - $inset}] [expr {$sy1 - $inset}]
        rect m1 $sx0 $sy0 $sx1 $sy1
    }
    if {$::device eq "sg13_hv_pmos"} {
        rect nwell [expr {$x0 - $::well_over}] [expr {$y0 - $::well_over}] \
            [expr {$x1 + $::well_over}] [expr {$y1 + $::well_over}]
    }
}
draw_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1

# TRACKS
set strap_x [dict create]
set index 0
foreach net $strap_nets {
    dict set strap_x $net [expr {$straps_x0 + ($index + 0.5) * $track_pitch}]
    incr index
}
set half [expr {$track_width / 2.0}]
set ring_mid_left  [expr {$ring_x0 + $ring_width / 2.0}]
set ring_mid_right [expr {$ring_x1 - $ring_width / 2.0}]
foreach track $tracks {
    lassign $track net ty
    if {$net eq "b"} {
        # bulk tracks end on the ring, through Via1 beside Via2 on a Metal2 pad
        rect m3 $ring_mid_left [expr {$ty - $half}] $ring_mid_right [expr {$ty + $half}]
        foreach rx [list $ring_mid_left $ring_mid_right] {
            rect m2 [expr {$rx - $via_size / 2}] [expr {$ty - $via_size / 2}] \
                [expr {$rx + $via_size / 2}] [expr {$ty + $via_size / 2 + 0.6}]
            via via2 $rx $ty
            via via1 $rx [expr {$ty + 0.6}]
        }
    } else {
        set sx [dict get $strap_x $net]
        rect m3 [expr {$sx - $half}] [expr {$ty - $half}] $devices_x1 [expr {$ty + $half}]
        via via3 $sx $ty
    }
}

# STRAPS AND PORTS
set strap_y0 [expr {0.0 - 0.3}]
set strap_y1 [expr {$top_y + 0.3}]
foreach net $strap_nets {
    set sx [dict get $strap_x $net]
    rect m4 [expr {$sx - $half}] $strap_y0 [expr {$sx + $half}] $strap_y1
    box values [snap [expr {$sx - $half}]] [snap [expr {$strap_y1 - 0.6}]] \
        [snap [expr {$sx + $half}]] [snap $strap_y1]
    label $net c m4
}
box values [snap $ring_x0] [snap $ring_y0] [snap [expr {$ring_x0 + $ring_width}]] \
    [snap [expr {$ring_y0 + $ring_width}]]
label b c m1

set index 1
foreach net [ortho::pair::ports] {
    select clear
    box values [snap $ring_x0] [snap $ring_y0] [snap $ring_x1] [snap $ring_y1]
    port $net make $index
    incr index
}

# WRITE
select top cell
set outdir $env(ORTHO_LAYOUT_DIR)
file mkdir $outdir
cd $outdir
writeall force $cellname $devcell
gds write $env(ORTHO_GDS)
puts "input_pair: [llength $instances] fingers, [format %.2f [expr {$ring_x1 - $ring_x0}]] x [format %.2f [expr {$ring_y1 - $ring_y0}]] um"
quit -noprompt
