package provide ortho::loop_wiring 1.0
package require ortho::params
package require ortho::noise

# The loop bench wires the OTA, the SC-CMFB, the Cf array and the switches
# itself, so it does not see what the tile adds around them: the shield, the
# routing between the cells and the couplings of the cells' nets once they sit
# side by side. This is the tile's extraction less the cells' own, per pair of
# nets, written as capacitors into a marked block of the loop deck.
namespace eval ::ortho::loop_wiring {
    namespace export capacitance cell_pairs tile_pairs difference block splice empty

    # Nets of the bench that the probe splits from a net of the tile
    variable probe_sides {a_p out_p a_n out_n}
    # Names of the ground in the extractions; vss is the bench's
    variable grounds {0 vss untied_substrate}
    variable begin "* TILE WIRING"
    variable end "* END OF TILE WIRING"
    # Differences under this are left out (F)
    variable least 1e-17
    # A pair that the cells hold more of than the tile may lose a little to the
    # shield; more than this means that the nets were matched wrongly (F)
    variable loss_limit 1e-15
}

# VALUES
proc ::ortho::loop_wiring::capacitance {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set value [string tolower $text]
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?$} $value -> number suffix]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scales $suffix]}]
    }
    error "capacitance '$text' is not a number"
}

proc ::ortho::loop_wiring::pair_key {a b} {
    return [lsort [list $a $b]]
}

# C elements of one subcircuit as a dict {A B} -> F, each net named by `rename`
# (a command prefix that takes the extraction's name); pieces of a net split by
# its wires' resistance (NET__K) count as the net.
proc ::ortho::loop_wiring::pairs {cells cell rename} {
    variable grounds
    if {![dict exists $cells $cell]} {
        error "netlist has no .subckt $cell"
    }
    set found {}
    foreach words [dict get $cells $cell lines] {
        if {![string match c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            error "$cell: capacitor line '[join $words]' is not NAME A B VALUE"
        }
        lassign $words name a b value
        set value [capacitance $value]
        set nets {}
        foreach net [list $a $b] {
            regsub {__.*$} $net "" net
            if {$net in $grounds} {
                lappend nets vss
            } else {
                lappend nets [{*}$rename $net]
            }
        }
        if {[lindex $nets 0] eq [lindex $nets 1]} {
            continue
        }
        set key [pair_key {*}$nets]
        dict set found $key [expr {([dict exists $found $key] ? [dict get $found $key] : 0.0) + $value}]
    }
    return $found
}

proc ::ortho::loop_wiring::bench_net {net} {
    variable probe_sides
    if {[dict exists $probe_sides $net]} {
        return [dict get $probe_sides $net]
    }
    return $net
}

proc ::ortho::loop_wiring::cell_net {ports instance net} {
    if {[dict exists $ports $net]} {
        return [bench_net [dict get $ports $net]]
    }
    return $instance.$net
}

# The cells' own capacitance in the bench's names. `instances` holds
# {instance cell nets} of the bench's X lines, `cells` the extracted cells.
proc ::ortho::loop_wiring::cell_pairs {cells instances} {
    set found {}
    foreach item $instances {
        lassign $item instance cell nets
        if {![dict exists $cells $cell]} {
            error "no extraction of cell $cell, which the bench places as $instance"
        }
        set ports [dict get $cells $cell ports]
        if {[llength $ports] != [llength $nets]} {
            error "cell $cell has [llength $ports] ports, the bench gives $instance [llength $nets] nets"
        }
        set map [ortho::noise::map_ports $ports $nets]
        dict for {key value} [pairs $cells $cell [list ::ortho::loop_wiring::cell_net $map $instance]] {
            dict set found $key [expr {([dict exists $found $key] ? [dict get $found $key] : 0.0) + $value}]
        }
    }
    return $found
}

# An inner net of the tile is labelled INSTANCE_NET (xota_fold_p), the bench's
# is INSTANCE.NET; every other net of the tile must be a net of the bench.
proc ::ortho::loop_wiring::tile_net {known prefixes net} {
    foreach instance $prefixes {
        if {[string match ${instance}_* $net]} {
            set inner $instance.[string range $net [string length $instance]+1 end]
            if {$inner ni $known} {
                error "tile net $net has no net $inner in the loop bench"
            }
            return $inner
        }
    }
    if {$net ni $known} {
        error "tile net $net is no net of the loop bench"
    }
    return $net
}

proc ::ortho::loop_wiring::tile_pairs {tile top instances known} {
    set prefixes [lmap item $instances {lindex $item 0}]
    return [pairs $tile $top [list ::ortho::loop_wiring::tile_net $known $prefixes]]
}

# Nets of the bench: those of its X lines and the inner nets of the cells
proc ::ortho::loop_wiring::known_nets {cells instances} {
    set known {vss}
    foreach item $instances {
        lassign $item instance cell nets
        foreach net $nets {
            lappend known [bench_net $net]
        }
        if {[dict exists $cells $cell]} {
            set ports [dict get $cells $cell ports]
            foreach words [dict get $cells $cell lines] {
                set terminals [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
                if {[string match x* [lindex $words 0]]} {
                    set terminals [lrange $terminals 0 end-1]
                } elseif {[string match {[rcl]*} [lindex $words 0]]} {
                    set terminals [lrange $terminals 0 1]
                }
                foreach net $terminals {
                    regsub {__.*$} $net "" net
                    if {$net ni $ports} {
                        lappend known $instance.$net
                    }
                }
            }
        }
    }
    return [lsort -unique $known]
}

# Tile less cells for every pair, with what was left out
proc ::ortho::loop_wiring::difference {tile cells} {
    variable least
    variable loss_limit
    set added {}
    set lost 0.0
    set small 0.0
    foreach key [lsort -unique [concat [dict keys $tile] [dict keys $cells]]] {
        set value [expr {([dict exists $tile $key] ? [dict get $tile $key] : 0.0)
            - ([dict exists $cells $key] ? [dict get $cells $key] : 0.0)}]
        if {$value <= -$loss_limit} {
            error [format "the cells hold %.3f fF more between %s than the tile" [expr {-$value * 1e15}] [join $key " and "]]
        }
        if {$value < 0} {
            set lost [expr {$lost - $value}]
        } elseif {$value < $least} {
            set small [expr {$small + $value}]
        } else {
            dict set added $key $value
        }
    }
    return [dict create added $added lost $lost small $small]
}

# BENCH TEXT
proc ::ortho::loop_wiring::instances {deck} {
    set found {}
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![string match x* [lindex $words 0]]} {
            continue
        }
        set cell [lindex $words end]
        lappend found [list [lindex $words 0] $cell [lrange $words 1 end-1]]
    }
    if {[llength $found] == 0} {
        error "the loop deck places no cell"
    }
    return $found
}

proc ::ortho::loop_wiring::block {result source} {
    variable begin
    variable end
    set added [dict get $result added]
    set total 0.0
    dict for {key value} $added {
        set total [expr {$total + $value}]
    }
    set lines [list $begin \
        "* Written by ortho-sizer bench loop from $source less the cells' own extractions." \
        [format "* %d capacitors, %.1f fF in all; %.3f fF under 0.01 fF a pair and %.3f fF that" \
            [dict size $added] [expr {$total * 1e15}] [expr {[dict get $result small] * 1e15}] \
            [expr {[dict get $result lost] * 1e15}]] \
        "* the cells hold more than the tile are left out."]
    set index 0
    foreach key [lsort [dict keys $added]] {
        lappend lines [format "CT%d %s %s %.5g" $index {*}$key [dict get $added $key]]
        incr index
    }
    lappend lines $end
    return [join $lines \n]
}

proc ::ortho::loop_wiring::empty {} {
    variable begin
    variable end
    return "$begin\n$end"
}

# The deck with its block replaced
proc ::ortho::loop_wiring::splice {deck text} {
    variable begin
    variable end
    set lines [split $deck \n]
    set first [lsearch -all -exact $lines $begin]
    set last [lsearch -all -exact $lines $end]
    if {[llength $first] != 1 || [llength $last] != 1} {
        error "the loop deck needs exactly one line '$begin' and one '$end'"
    }
    if {$last < $first} {
        error "the loop deck's '$end' comes before '$begin'"
    }
    return [join [concat [lrange $lines 0 $first-1] [split $text \n] [lrange $lines $last+1 end]] \n]
}

# The deck text with the tile's wiring, from the texts of the tile and cells
proc ::ortho::loop_wiring::deck {deck tile_text cell_texts source} {
    set cells {}
    foreach text $cell_texts {
        set cells [dict merge $cells [ortho::noise::subckts $text]]
    }
    set tile [ortho::noise::subckts $tile_text]
    if {[dict size $tile] != 1} {
        error "the tile's netlist holds [dict size $tile] subcircuits, not one"
    }
    set top [lindex [dict keys $tile] 0]
    set placed [instances $deck]
    set known [known_nets $cells $placed]
    set result [difference [tile_pairs $tile $top $placed $known] [cell_pairs $cells $placed]]
    return [dict create text [splice $deck [block $result $source]] result $result]
}
