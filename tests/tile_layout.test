source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::sizer
package require ortho::integrator
package require ortho::tile_layout

set sizing_file [file join $root build integrator sizing.tcl]
set tile_gds [file join $root build gds integrator.gds]
set region {0 0 200 200}

proc faults {stripes {clocks {}}} {
    return [ortho::tile_layout::check_shield $stripes $clocks $::region]
}

proc area_of {box} {
    lassign $box x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

# STRIPE WIDTH
test shield-width-at-limit {a stripe 30 um wide passes} -body {
    faults {{0 0 30 150}}
} -result {}

test shield-width-past-limit {a stripe just past 30 um wide fails} -body {
    faults {{0 0 30.01 150}}
} -match glob -result {{stripe 1 is 30.010 um wide, over the 30 um that needs slits}}

test shield-width-either-way {the narrow side counts, whichever it is; wider both ways fails} -body {
    list [faults {{0 0 40 20}}] [faults {{0 0 20 40}}] [llength [faults {{0 0 31 40}}]] [llength [faults {{0 0 40 31}}]]
} -result {{} {} 1 1}

# GAPS
test shield-gap-at-limit {stripes 0.6 um apart pass, side by side or one over the other} -body {
    list [faults {{0 0 29 100} {29.6 0 58.6 100}}] [faults {{0 0 100 29} {0 29.6 100 58.6}}]
} -result {{} {}}

test shield-gap-under-limit {a gap just under 0.6 um fails, in either direction and either order} -body {
    list [llength [faults {{0 0 29 100} {29.59 0 58.59 100}}]] [llength [faults {{29.59 0 58.59 100} {0 0 29 100}}]] \
        [llength [faults {{0 0 100 29} {0 29.59 100 58.59}}]]
} -result {1 1 1}

test shield-touching {stripes that touch or overlap fail} -body {
    list [faults {{0 0 29 100} {29 0 58 100}}] [faults {{0 0 29 100} {20 0 49 100}}]
} -result {{{stripes 1 and 2 touch or overlap}} {{stripes 1 and 2 touch or overlap}}}

test shield-far-apart {stripes more than 2 um apart face no gap} -body {
    ortho::tile_layout::gaps {{0 0 29 100} {31.5 0 60 100}}
} -result {}

# CLOCK ROUTES
test shield-clock-under-gap {a clock route under a gap fails, across it or along it} -body {
    set stripes {{0 0 29 100} {29.6 0 58.6 100}}
    list [llength [faults $stripes {{10 40 50 40.3}}]] [llength [faults $stripes {{29.2 10 29.4 20}}]]
} -result {1 1}

test shield-clock-under-stripe {a clock route under a stripe, or ending at a gap's edge, passes} -body {
    set stripes {{0 0 29 100} {29.6 0 58.6 100}}
    list [faults $stripes {{5 40 28 40.3}}] [faults $stripes {{29.6 10 31 20}}] [faults $stripes {{1 150 80 151}}]
} -result {{} {} {}}

# BAD INPUT
test shield-garbled {a stripe that is no box, an empty one and no stripes at all fail} -body {
    list [faults {{0 0 thirty 100}}] [faults {{0 0 29}}] [faults {{5 0 5 100}}] [faults {}]
} -result {{{stripe 1 is not {x0 y0 x1 y1}: 0 0 thirty 100}} {{stripe 1 is not {x0 y0 x1 y1}: 0 0 29}} {{stripe 1 is empty: 5 0 5 100}} {{the shield has no stripe}}}

test shield-outside {a stripe past the region under the array fails} -body {
    faults {{180 0 201 100}}
} -result {{stripe 1 leaves the region under the array}}

# THE TILE'S PLAN
test tile-plan-shield {the sized tile's stripes pass and cover the array but for their gaps} -body {
    set plan [ortho::integrator::layout_plan integrator [ortho::sizer::read_sizing $sizing_file]]
    set covered 0.0
    foreach stripe [dict get $plan stripes] {
        set covered [expr {$covered + [area_of $stripe]}]
    }
    set gaps 0.0
    foreach gap [ortho::tile_layout::gaps [dict get $plan stripes]] {
        set gaps [expr {$gaps + [area_of $gap]}]
    }
    set region [area_of [dict get $plan region]]
    list [ortho::tile_layout::check_shield [dict get $plan stripes] [dict get $plan clock_routes] [dict get $plan region]] \
        [expr {abs($covered + $gaps - $region) < 0.01 * $region}] [expr {$gaps < 0.03 * $region}]
} -result {{} 1 1}

test tile-plan-clocks {every clock drop and rise of the tile is among the routes the gaps avoid} -body {
    set plan [ortho::integrator::layout_plan integrator [ortho::sizer::read_sizing $sizing_file]]
    set missing {}
    foreach item [concat [dict get $plan drops] [dict get $plan rises]] {
        if {[dict get $item net] ni {rst trk cm1 cm2}} continue
        set x [dict get $item x]
        set held 0
        foreach route [dict get $plan clock_routes] {
            lassign $route x0 y0 x1 y1
            if {$x0 <= $x && $x <= $x1} {
                set held 1
            }
        }
        if {!$held} {
            lappend missing [dict get $item net]
        }
    }
    set missing
} -result {}

test tile-plan-ports {every port of the integrator is placed once in the tile} -body {
    set plan [ortho::integrator::layout_plan integrator [ortho::sizer::read_sizing $sizing_file]]
    set placed [lsort [lmap port [dict get $plan ports] {dict get $port net}]]
    expr {$placed eq [lsort [lmap port $ortho::integrator::ports {lindex $port 0}]]}
} -result 1

test tile-plan-crowded {an SC-CMFB that would sit on the switches is refused} -body {
    set design [ortho::sizer::read_sizing $sizing_file]
    set cells [ortho::integrator::tile_cells $design [dict get $design parts]]
    dict set cells int_switches height 95.0
    ortho::tile_layout::plan $cells
} -returnCodes error -match glob -result {the SC-CMFB's bottom * sits on the switches' top *}

test tile-plan-missing-cell {a tile without its Cf array is refused} -body {
    set design [ortho::sizer::read_sizing $sizing_file]
    ortho::tile_layout::plan [dict remove [ortho::integrator::tile_cells $design [dict get $design parts]] cf_array]
} -returnCodes error -result {the tile needs the cell cf_array}

# TOP-PLATE STACKS
# The strap that turns lower must keep 2 um of TopMetal2 from the other strap's column
proc turns {ota_width} {
    set design [ortho::sizer::read_sizing $::sizing_file]
    set cells [ortho::integrator::tile_cells $design [dict get $design parts]]
    dict set cells ota width $ota_width
    set plan [ortho::tile_layout::plan $cells]
    set result {}
    foreach stack [dict get $plan stacks] {
        if {[dict get $stack kind] eq "strap"} {
            lappend result [dict get $stack net] [format %.2f [expr {[dict get $stack y] - [lindex [dict get $plan region] 3]}]]
        }
    }
    return $result
}

test tile-turns-right {with the gutter right of both straps the right strap (b, vg_p) turns lower} -body {
    turns 58.11
} -result {vg_p 5.30 vg_n 11.30}

test tile-turns-left {with the gutter over the left strap the left strap (a, vg_n) turns lower} -body {
    turns 51.60
} -result {vg_n 5.30 vg_p 11.30}

test tile-turns-crossing {with the gutter between the straps either turn would cross the other strap} -body {
    turns 54.50
} -returnCodes error -result {each top plate's turn to its gutter line passes the other strap's column, so the two cross}

# THE DRAWN TILE
test tile-outline {the drawn tile's outline is the plan's} -body {
    set plan [ortho::integrator::layout_plan integrator [ortho::sizer::read_sizing $sizing_file]]
    lassign [run $python -c "import klayout.db as db, sys
ly = db.Layout(); ly.read(sys.argv\[1\]); box = ly.cell('integrator').dbbox()
print(round(box.width(), 3), round(box.height(), 3))" $tile_gds] status output
    lassign $output width height
    list $status [expr {abs($width - [dict get $plan width]) < 0.01}] [expr {abs($height - [dict get $plan height]) < 0.01}]
} -result {0 1 1}

cleanupTests
