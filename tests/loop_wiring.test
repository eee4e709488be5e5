source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::loop_wiring

set deck [join {
    "* loop"
    "XAMP in a_p vss amp"
    "XSW out_p vss sw"
    "VPRB out_p a_p 0"
    "* TILE WIRING"
    "CT0 old vss 1f"
    "* END OF TILE WIRING"
    "CLP out_p 0 1p"
    ".end"
} \n]

set amp [join {
    ".subckt amp in out vss"
    "X0 mid in vss vss sg13_hv_nmos w=2u l=1u"
    "X1 out mid vss vss sg13_hv_nmos w=2u l=1u"
    "Cw0 out vss 1f"
    "Cw1 mid__2 vss 0.5f"
    ".ends"
} \n]

set sw [join {
    ".subckt sw a b"
    "X0 a b b b sg13_hv_nmos w=2u l=1u"
    "Cw0 a untied_substrate 0.25f"
    ".ends"
} \n]

proc tile {lines} {
    return [join [concat [list ".subckt tile in out_p vss"] $lines [list ".ends"]] \n]
}

proc made {lines} {
    return [ortho::loop_wiring::deck $::deck [tile $lines] [list $::amp $::sw] tile.spice]
}

proc added {lines} {
    set result [dict get [made $lines] result]
    set values {}
    dict for {key value} [dict get $result added] {
        lappend values [join $key -] [format %.4g [expr {$value * 1e15}]]
    }
    return $values
}

# By hand: out_p to vss is 1 fF in the amplifier at a_p and 0.25 fF in the switch,
# so 4 fF in the tile leaves 2.75 fF; the inner net's 0.5 fF in 2 fF leaves 1.5 fF.
test loop-wiring-hand {the tile less the cells, with a probe side and an inner net} -body {
    added {"C1 out_p vss 4f" "C2 xamp_mid vss 2f"}
} -result {out_p-vss 2.75 vss-xamp.mid 1.5}

test loop-wiring-orders {a pair sums over both orders of its nodes, its pieces and the ground's names} -body {
    added {"C1 out_p vss 2f" "C2 vss out_p__4 1f" "C3 out_p 0 0.5f" "C4 untied_substrate out_p__1 0.5e-15"}
} -result {out_p-vss 2.75}

test loop-wiring-new-pair {a pair that the cells do not hold goes in whole} -body {
    added {"C1 out_p vss 1.25f" "C2 in xamp_mid 3f"}
} -result {in-xamp.mid 3}

test loop-wiring-loss {the cells holding 0.99 fF more is left out and counted, 1.01 fF more stops it} -body {
    set result [dict get [made {"C1 out_p vss 0.26f" "C2 xamp_mid vss 2f"}] result]
    list [format %.3g [expr {[dict get $result lost] * 1e15}]] \
        [catch {made {"C1 out_p vss 0.24f" "C2 xamp_mid vss 2f"}} message] $message
} -result {0.99 1 {the cells hold 1.010 fF more between out_p and vss than the tile}}

test loop-wiring-least {0.0099 fF over the cells is left out, 0.0101 fF goes in} -body {
    list [added {"C1 out_p vss 1.2599f" "C2 xamp_mid vss 0.5f"}] \
        [added {"C1 out_p vss 1.2601f" "C2 xamp_mid vss 0.5f"}]
} -result {{} {out_p-vss 0.0101}}

test loop-wiring-block {the block replaces the old one and lists each capacitor} -body {
    set text [dict get [made {"C1 out_p vss 4f" "C2 xamp_mid vss 2f"}] text]
    lrange [split $text \n] 4 11
} -result {{* TILE WIRING} {* Written by ortho-sizer bench loop from tile.spice less the cells' own extractions.} {* 2 capacitors, 4.2 fF in all; 0.000 fF under 0.01 fF a pair and 0.000 fF that} {* the cells hold more than the tile are left out.} {CT0 out_p vss 2.75e-15} {CT1 vss xamp.mid 1.5e-15} {* END OF TILE WIRING} {CLP out_p 0 1p}}

test loop-wiring-unknown-net {a tile net that the bench does not have stops it} -body {
    list [catch {made {"C1 out_p stray 1f"}} first] $first [catch {made {"C1 xamp_gone vss 1f"}} second] $second
} -result {1 {tile net stray is no net of the loop bench} 1 {tile net xamp_gone has no net xamp.gone in the loop bench}}

test loop-wiring-garbled {a capacitance that is no number, and a short capacitor line, stop it} -body {
    list [catch {made {"C1 out_p vss four"}} first] $first [catch {made {"C1 out_p vss"}} second] $second
} -result {1 {capacitance 'four' is not a number} 1 {tile: capacitor line 'c1 out_p vss' is not NAME A B VALUE}}

test loop-wiring-markers {a deck without the block, or with two, stops it} -body {
    set none [string map {"* TILE WIRING\n" ""} $deck]
    set twice "$deck\n* TILE WIRING"
    list [catch {ortho::loop_wiring::splice $none x} first] $first [catch {ortho::loop_wiring::splice $twice x} second]
} -result {1 {the loop deck needs exactly one line '* TILE WIRING' and one '* END OF TILE WIRING'} 1}

test loop-wiring-missing-cell {a cell placed by the deck without its extraction stops it} -body {
    list [catch {ortho::loop_wiring::deck $deck [tile {}] [list $amp] tile.spice} message] $message
} -result {1 {no extraction of cell sw, which the bench places as xsw}}

test loop-wiring-cli-missing {the command fails on a missing tile extraction and writes nothing} -body {
    set out [file join $scratch loop_missing.sp]
    file delete $out
    lassign [run [file join $root bin ortho-sizer] bench loop --netlist [file join $scratch no_such.spice] --out $out] status output
    list $status $output [file exists $out]
} -match glob -result {1 {ortho-sizer: tile extraction */no_such.spice does not exist} 0}

test loop-wiring-schematic {a deck on the schematic's cells alone loses the block's capacitors and keeps the rest} -body {
    package require ortho::compare
    set text [ortho::compare::without_wiring $deck]
    list [regexp {CT0} $text] [regexp {CLP out_p 0 1p} $text] [regexp "\\* TILE WIRING\n\\* END OF TILE WIRING" $text] \
        [expr {[ortho::compare::without_wiring "* op\nVDD vdd 0 1"] eq "* op\nVDD vdd 0 1"}]
} -result {0 1 1 1}

cleanupTests
