package provide ortho::noise 1.0
package require ortho::params
package require ortho::linearity

# The noise bench of the integrator: the MOS devices of its netlist grouped by
# their nets, the bench deck with one trnoise source across the channel of every
# group, and the figures of the files that the deck writes.
namespace eval ::ortho::noise {
    namespace export subckts devices groups netlist_groups deck

    variable mos_models {sg13_hv_nmos sg13_hv_pmos}
    variable passive_models {cap_cmim}
    # Bench nets of the integrator's ports, in the order of its .subckt line
    variable ports {vdd vss in_p in_n out_p out_n vocm ibias vrst_p vrst_n rst trk cm1 cm2}
    variable phases {reset integrate hold}
    # share (%) of the .noise output power that may come from elements without a source
    variable unsourced_limit 1.0
}

# NETLIST
# Subcircuits of a SPICE text as a dict: name -> {ports {..} lines {..}}, names
# in lower case as ngspice keeps them, continuation lines joined. As in ngspice,
# the first definition of a subcircuit holds, so an extracted cell included
# ahead of the schematics replaces its schematic.
proc ::ortho::noise::subckts {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    set cells {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "netlist: .subckt [lindex $words 1] inside .subckt $current"
                }
                set current [lindex $words 1]
                if {[dict exists $cells $current]} {
                    set current "(later $current)"
                }
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
                dict set cells $current [dict create ports $ports lines {}]
            }
            .ends {
                if {$current eq ""} {
                    error "netlist: .ends without .subckt"
                }
                set current ""
            }
            default {
                if {$current ne ""} {
                    dict with cells $current {
                        lappend lines $words
                    }
                }
            }
        }
    }
    if {$current ne ""} {
        error "netlist: .subckt $current has no .ends"
    }
    foreach name [dict keys $cells "(later *"] {
        dict unset cells $name
    }
    return $cells
}

# MOS devices of cell `top` placed as `instance` on the bench nets `nets`, each as
# {path P name N model M d D g G s S b B}. Inner nets and paths take the ngspice
# form (xdut.xota.fold_p), and N is the name of the device inside the kit's
# subcircuit (n.xdut.xota.xsinkp1.nsg13_hv_nmos). Capacitors, resistors and
# inductors are skipped, the parasitics of an extracted cell among them; any other
# element stops the parse, so an unexpected netlist cannot pass unseen.
proc ::ortho::noise::devices {cells top instance nets} {
    if {![dict exists $cells $top]} {
        error "netlist has no .subckt $top"
    }
    set ports [dict get $cells $top ports]
    if {[llength $ports] != [llength $nets]} {
        error "cell $top has [llength $ports] ports, the bench gives [llength $nets] nets"
    }
    set found {}
    expand $cells $top $instance [map_ports $ports $nets] found
    if {[llength $found] == 0} {
        error "cell $top holds no MOS device"
    }
    return $found
}

proc ::ortho::noise::map_ports {ports nets} {
    set map {}
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return $map
}

proc ::ortho::noise::expand {cells cell path map foundVar} {
    variable mos_models
    variable passive_models
    upvar $foundVar found
    foreach words [dict get $cells $cell lines] {
        set name [lindex $words 0]
        if {[string index $name 0] in {r c l}} {
            continue
        }
        if {[string index $name 0] ne "x"} {
            error "cell $cell: element '$name' is neither a subcircuit instance nor a passive part"
        }
        set positional [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set model [lindex $positional end]
        set local {}
        foreach net [lrange $positional 0 end-1] {
            if {[dict exists $map $net]} {
                lappend local [dict get $map $net]
            } elseif {$net in {0 gnd}} {
                lappend local 0
            } else {
                lappend local $path.$net
            }
        }
        set here $path.$name
        if {$model in $mos_models} {
            if {[llength $local] != 4} {
                error "cell $cell: $name has [llength $local] nets, not 4"
            }
            lassign $local d g s b
            lappend found [dict create path $here name n.$here.n$model model $model d $d g $g s $s b $b]
        } elseif {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $local]} {
                error "cell $cell: $name has [llength $local] nets, cell $model [llength $ports] ports"
            }
            expand $cells $model $here [map_ports $ports $local] found
        } elseif {$model ni $passive_models} {
            error "cell $cell: $name is a '$model', which is neither a cell of the netlist nor a kit device"
        }
    }
}

# Devices with the same model and nets form a group: its fingers in parallel,
# whose channel noise is one current source from drain to source. A group whose
# drain and source are one net (the dummies) has no channel to carry a source.
# In an extracted netlist each finger ends on a piece of its net (NET__*), so
# the pieces count as their net and the source lands on the first finger's.
# Each group: {name N model M d D g G s S devices {..}}, N from the first
# device's path without the instance and its finger number (xota.xsinkp).
proc ::ortho::noise::groups {devices instance} {
    set order {}
    set members {}
    set names {}
    set ends {}
    foreach device $devices {
        dict with device {}
        set nets [lmap net [list $d $g $s $b] {regsub {__.*$} $net ""}]
        if {[lindex $nets 0] eq [lindex $nets 2]} {
            continue
        }
        set key [list $model {*}$nets]
        if {![dict exists $members $key]} {
            lappend order $key
            dict set members $key [list $path]
        } else {
            dict lappend members $key $path
        }
        dict lappend names $key $name
        if {![dict exists $ends $key]} {
            dict set ends $key [list $d $g $s]
        }
    }
    set result {}
    set taken {}
    foreach key $order {
        set model [lindex $key 0]
        lassign [dict get $ends $key] d g s
        set first [lindex [dict get $members $key] 0]
        set base [regsub {\d+$} [regsub "^[string map {. \\.} $instance]\\." $first ""] ""]
        set label $base
        set count 1
        while {$label in $taken} {
            incr count
            set label ${base}_$count
        }
        lappend taken $label
        lappend result [dict create name $label model $model d $d g $g s $s devices [dict get $names $key]]
    }
    return $result
}

# The noise groups of the integrator (instance xdut) in a SPICE text, and the
# devices they were made of: {groups {..} devices {..}}
proc ::ortho::noise::netlist_groups {text} {
    variable ports
    set devices [devices [subckts $text] integrator xdut $ports]
    return [dict create groups [groups $devices xdut] devices $devices]
}

# DECK
# Bench text for the groups: the integrator in each phase with the DC aids of the
# static benches, .noise there, the densities of every group read at each phase's
# operating point, then the static windows with a trnoise source across every
# group and the clocked cycles with a trrandom source (cycles trnoise: trnoise
# sources in the cycles too, for the check outside sign-off).
proc ::ortho::noise::deck {groups netlist {cycles trrandom}} {
    variable phases
    switch -- $cycles {
        trrandom {set cycle_source "trrandom(2 {cycle_step} 0 {sqrt(0.5/cycle_step)} 0)"}
        trnoise {set cycle_source "trnoise({sqrt(0.5/cycle_step)} {cycle_step} 0 0)"}
        default {error "cycle sources '$cycles' are neither trrandom nor trnoise"}
    }
    set lines {}
    lappend lines "* noise: hold noise of the integrator from noise sources sized at each phase's operating point"
    lappend lines "* Written by ortho-sizer bench noise from $netlist, one source for each of its"
    lappend lines "* [llength $groups] groups of parallel fingers, $cycles in the cycles. make views writes it again; never edit it."
    lappend lines [template head]
    lappend lines "" "* NOISE SOURCES"
    lappend lines "* A unit source of one-sided density 1 V^2/Hz scaled by the group's amplitude"
    lappend lines "* (A/rtHz) in each phase, or, for a switch, by its gate drive above its turn-off level."
    lappend lines "* RCP and RCN cancel. In the .noise of the sources, RCP carries the source's density"
    lappend lines "* as its thermal noise, and RCN carries none."
    set index 0
    foreach group $groups {
        incr index
        dict with group {}
        set k $index
        lappend lines "* $name: [llength $devices] x $model, drain $d, gate $g, source $s"
        lappend lines ".param use$k=1"
        lappend lines ".param ar$k=0 ai$k=0 ah$k=0 as$k=0 off$k=[expr {$model eq "sg13_hv_pmos" ? "{vdd}" : 0}]"
        if {$model eq "sg13_hv_pmos"} {
            set drive "min(max(({off$k}-v($g))/{off$k},0),1)"
        } else {
            set drive "min(max((v($g)-{off$k})/({vdd}-{off$k}),0),1)"
        }
        lappend lines "BN$k $d $s I={use$k}*v(nu$k)*({ar$k}*v(wr)+{ai$k}*v(wi)+{ah$k}*v(wh)+{as$k}*$drive)"
        lappend lines ".param rc$k=1e30 rn$k={use$k > 0 ? rc$k/use$k^2 : 1e30}"
        lappend lines "RCP$k $d $s {rn$k}"
        lappend lines "RCN$k $d $s {-rn$k} noisy=0"
    }
    lappend lines "" "* UNIT SOURCES"
    lappend lines "* trnoise points step apart, linearly interpolated, in the static windows, and"
    lappend lines "* cycle_step apart in the cycles. trrandom follows the seed of the run."
    lappend lines ".if (state == 3)"
    for {set k 1} {$k <= [llength $groups]} {incr k} {
        lappend lines "VNU$k nu$k 0 dc 0 $cycle_source"
    }
    lappend lines ".else"
    for {set k 1} {$k <= [llength $groups]} {incr k} {
        lappend lines "VNU$k nu$k 0 dc 0 trnoise({sqrt(0.5/step)} {step} 0 0)"
    }
    lappend lines ".endif"
    lappend lines "" ".control" [template control_head]

    # phase operating points: densities, gate levels and turn-off levels
    foreach phase $phases state {0 1 2} {
        lappend lines "" "* [string toupper $phase]" "alterparam state=$state" "reset" "op"
        lappend lines {set op_plot = $curplot} "setplot const"
        set index 0
        foreach group $groups {
            incr index
            dict with group {}
            set terms [lmap device $devices {format "@%s\[sid\]" $device}]
            set first 1
            for {set start 0} {$start < [llength $terms]} {incr start 8} {
                set chunk [join [lrange $terms $start [expr {$start + 7}]] " + "]
                if {$first} {
                    lappend lines "let sid_${phase}_$index = $chunk"
                    set first 0
                } else {
                    lappend lines "let sid_${phase}_$index = sid_${phase}_$index + $chunk"
                }
            }
            lappend lines "let gate_${phase}_$index = \{\$op_plot\}.v($g)"
            set low [expr {$model eq "sg13_hv_pmos" ? "max" : "min"}]
            lappend lines "let edge_${phase}_$index = [side $low "\{\$op_plot\}.v($d)" "\{\$op_plot\}.v($s)"]"
            lappend lines "let vth_${phase}_$index = abs(@[lindex $devices 0]\[vth\])"
        }
        lappend lines "noise v(out_p,out_n) vnin dec 10 1k 10g 1" "setplot previous"
        lappend lines "write noise_$phase.raw"
        if {$phase in {reset hold}} {
            lappend lines "wrdata noise_spectrum_$phase.txt onoise_spectrum"
        }
    }

    # amplitudes
    lappend lines "" "* AMPLITUDES" "setplot const" "let supply = vdd_c" "echo \"groups = [llength $groups]\" > noise_sources.txt" "echo \"groups [llength $groups]\" > noise_groups.txt"
    set index 0
    foreach group $groups {
        incr index
        dict with group {}
        set k $index
        lappend lines "let top = sid_reset_$k" "let lead = 0"
        lappend lines "if sid_integrate_$k > top" "  let top = sid_integrate_$k" "  let lead = 1" "end"
        lappend lines "if sid_hold_$k > top" "  let top = sid_hold_$k" "  let lead = 2" "end"
        lappend lines "let high = [side max [side max gate_reset_$k gate_integrate_$k] gate_hold_$k]"
        lappend lines "let low = [side min [side min gate_reset_$k gate_integrate_$k] gate_hold_$k]"
        lappend lines "let switch = 0"
        lappend lines "if high - low > 0.5*supply"
        lappend lines "  let switch = 1"
        lappend lines "  let amplitude = sqrt(top)"
        set sign [expr {$model eq "sg13_hv_pmos" ? "-" : "+"}]
        lappend lines "  let off = edge_reset_$k $sign vth_reset_$k"
        lappend lines "  if lead > 0.5" "    let off = edge_integrate_$k $sign vth_integrate_$k" "  end"
        lappend lines "  if lead > 1.5" "    let off = edge_hold_$k $sign vth_hold_$k" "  end"
        lappend lines "  alterparam as$k = \$&amplitude" "  alterparam off$k = \$&off"
        foreach phase {reset hold} {
            if {$model eq "sg13_hv_pmos"} {
                set drive "(off - gate_${phase}_$k)/off"
            } else {
                set drive "(gate_${phase}_$k - off)/(supply - off)"
            }
            lappend lines "  let carry_${phase}_$k = amplitude*[side min [side max $drive 0] 1]"
        }
        lappend lines "else"
        foreach phase $phases short {r i h} {
            lappend lines "  let amplitude = sqrt(sid_${phase}_$k)" "  alterparam a$short$k = \$&amplitude"
            if {$phase ne "integrate"} {
                lappend lines "  let carry_${phase}_$k = amplitude"
            }
        }
        lappend lines "  let off = 0"
        lappend lines "end"
        lappend lines "echo \"group $k $name\" >> noise_groups.txt"
        for {set start 0} {$start < [llength $devices]} {incr start 8} {
            lappend lines "echo \"member $k [lrange $devices $start [expr {$start + 7}]]\" >> noise_groups.txt"
        }
        lappend lines "echo \"group = $k\" >> noise_sources.txt"
        lappend lines "print switch sid_reset_$k sid_integrate_$k sid_hold_$k off >> noise_sources.txt"
    }

    # .noise of the sources themselves in each static window
    # RCP's noise is that of the circuit's temperature, which its own instance
    # gives; with temp=27 on the instance ngspice 45 gave the noise of 54 C.
    lappend lines "" "* CARRIED NOISE" "setplot const" "let kelvin = @rcp1\[temp\] + 273.15"
    foreach phase {hold reset} state {2 0} {
        lappend lines "setplot const"
        for {set k 1} {$k <= [llength $groups]} {incr k} {
            lappend lines "let rc = 1e30" "if carry_${phase}_$k > 0" "  let rc = 4*1.380649e-23*kelvin/carry_${phase}_$k^2" "end"
            lappend lines "alterparam rc$k = \$&rc"
        }
        lappend lines "alterparam state=$state" "reset" "op"
        lappend lines "noise v(out_p,out_n) vnin dec 10 1k 10g 1" "setplot previous"
        set terms {}
        for {set k 1} {$k <= [llength $groups]} {incr k} {
            lappend terms "onoise_rcp$k^2"
        }
        for {set start 0} {$start < [llength $terms]} {incr start 8} {
            set chunk [join [lrange $terms $start [expr {$start + 7}]] " + "]
            if {$start == 0} {
                lappend lines "let carried = $chunk"
            } else {
                lappend lines "let carried = carried + $chunk"
            }
        }
        lappend lines "let carried = sqrt(carried)" "wrdata noise_carried_$phase.txt carried"
    }
    lappend lines "setplot const"
    for {set k 1} {$k <= [llength $groups]} {incr k} {
        lappend lines "alterparam rc$k = 1e30"
    }
    lappend lines [template control_tail] ".endc" ".end"
    return [join $lines \n]\n
}

# Expression of the lesser or greater of two scalars
proc ::ortho::noise::side {which a b} {
    set sign [expr {$which eq "max" ? "+" : "-"}]
    return "(($a)+($b)${sign}abs(($a)-($b)))/2"
}

proc ::ortho::noise::template {part} {
    variable templates
    return [string trim [dict get $templates $part] \n]
}

set ::ortho::noise::templates [dict create head {
.param ibias_ref=10u
.param vd_dc=-1

* STATIC WINDOWS
* step: time between trnoise points; each window is measured from static_skip on
.param step=1n
.param static_hold=1.8u
.param static_reset=1.6u
.param static_skip=50n

* CYCLES
* warm cycles, then `cycles` cycles of reset, integrate at zero charge and hold.
* Each phase must last a whole number of cycle_step.
.param cycles=30
.param warm=1
.param cycle_step={4e-9/3}
.param cycle_reset=100n
.param cycle_gate=40n
.param cycle_hold=40n

* STATE, set by the control section: 0 reset, 1 integrate, 2 hold, 3 clocked cycles
.param state=0
.param clocked={state == 3}
.param rst_static={state == 0 ? vdd : 0}
.param trk_static={state == 1 ? vdd : 0}
.param aid={state == 1 || state == 2 ? 1m : 1e15}
.csparam step_c={step}
.csparam cycle_step_c={cycle_step}
.csparam hold_c={static_hold}
.csparam reset_c={static_reset}
.csparam skip_c={static_skip}
.csparam cycles_c={cycles}
.csparam warm_c={warm}
.csparam period_c={cycle_reset+cycle_gate+cycle_hold}
.csparam vdd_c={vdd}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VSS vss 0 0
VOCM vocm 0 {vdd/2}
VRSTP vrst_p 0 {vdd/2-0.5}
VRSTN vrst_n 0 {vdd/2+0.5}
IREF vdd ibias {ibias_ref}
VNIN nin 0 dc 0 ac 1

* PHASES
* Static levels in the first three states; in the cycles rst is high for
* cycle_reset at the start of each cycle and trk for cycle_gate after it. Every
* edge lies half a step off the noise points: a breakpoint a rounding error away
* from another one cut the step to 1e-21 s and stopped the run.
VRST rst 0 pulse({clocked ? vdd : rst_static} {clocked ? 0 : rst_static} {cycle_reset-cycle_step/2} 1n 1n {cycle_gate+cycle_hold-2n} {cycle_reset+cycle_gate+cycle_hold})
VTRK trk 0 pulse({clocked ? 0 : trk_static} {clocked ? vdd : trk_static} {cycle_reset-cycle_step/2} 1n 1n {cycle_gate-2n} {cycle_reset+cycle_gate+cycle_hold})
* The SC-CMFB refresh moves the common mode only, so the cycles keep cm1 high. With
* refresh = 1 they clock the three refresh cycles of the phase table in each reset,
* with 1 ns edges; cycle_reset must then be 400 ns or more.
.param refresh=0
.if (refresh == 1 && state == 3)
VCM1 cm1 0 pwl(0 {vdd} {cycle_reset-400.5n} {vdd} {cycle_reset-399.5n} 0 {cycle_reset-340.5n} 0 {cycle_reset-339.5n} {vdd}
+ {cycle_reset-300.5n} {vdd} {cycle_reset-299.5n} 0 {cycle_reset-240.5n} 0 {cycle_reset-239.5n} {vdd}
+ {cycle_reset-200.5n} {vdd} {cycle_reset-199.5n} 0 {cycle_reset-140.5n} 0 {cycle_reset-139.5n} {vdd}
+ {cycle_reset+cycle_gate+cycle_hold} {vdd}) r=0
VCM2 cm2 0 pwl(0 0 {cycle_reset-390.5n} 0 {cycle_reset-389.5n} {vdd} {cycle_reset-350.5n} {vdd} {cycle_reset-349.5n} 0
+ {cycle_reset-290.5n} 0 {cycle_reset-289.5n} {vdd} {cycle_reset-250.5n} {vdd} {cycle_reset-249.5n} 0
+ {cycle_reset-190.5n} 0 {cycle_reset-189.5n} {vdd} {cycle_reset-150.5n} {vdd} {cycle_reset-149.5n} 0
+ {cycle_reset+cycle_gate+cycle_hold} 0) r=0
.else
VCM1 cm1 0 {vdd}
VCM2 cm2 0 0
.endif
* phase weights of the sources that are not switches
BWR wr 0 V=min(max(v(rst)/{vdd},0),1)
BWI wi 0 V=(1-v(wr))*min(max(v(trk)/{vdd},0),1)
BWH wh 0 V=(1-v(wr))*(1-min(max(v(trk)/{vdd},0),1))

* INTEGRATOR
XDUT vdd vss in_p in_n out_p out_n vocm ibias vrst_p vrst_n rst trk cm1 cm2 integrator
CLP out_p 0 {cload}
CLN out_n 0 {cload}
CSP in_p 0 {csrc}
CSN in_n 0 {csrc}

* DC AIDS
* The CMFB gates hold the sensing capacitors at vocm - v(ibias) through 1 TH. In
* integrate and hold the virtual grounds are held at vocm with the output at vd_dc;
* in reset and in the cycles their resistors open, since the pre-charge switches
* hold them there.
ESERVO servo 0 vol='max(0, min(vdd, (v(out_p)+v(out_n))/2 - v(vocm) + v(ibias)))'
LSERVO servo xdut.vcmfb 1T
EVGN vgn_aid 0 vol='v(vocm) + (v(out_p)-v(out_n))/2 - vd_dc/2'
EVGP vgp_aid 0 vol='v(vocm) - (v(out_p)-v(out_n))/2 + vd_dc/2'
LVGN vgn_aid vgn_l 1T
LVGP vgp_aid vgp_l 1T
RVGN vgn_l xdut.vg_n {aid}
RVGP vgp_l xdut.vg_p {aid}
* The starting point takes the outputs at Vd = vd_dc and the virtual grounds
* where each state holds them (the pre-charge levels in reset and at the start of
* the cycles, vocm under the aids); nodesets inside the OTA are left out, since a
* bias of one sizing held there kept another from an operating point.
.nodeset v(out_p)={vdd/2+vd_dc/2} v(out_n)={vdd/2-vd_dc/2} v(xdut.amp_p)={vdd/2} v(xdut.amp_n)={vdd/2}
.nodeset v(xdut.vg_p)={state == 1 || state == 2 ? vdd/2 : vdd/2-0.5} v(xdut.vg_n)={state == 1 || state == 2 ? vdd/2 : vdd/2+0.5} v(xdut.vcmfb)=0.84
} control_head {
set numdgt=10
set wr_singlescale
set wr_vecnames
} control_tail {

* STATIC WINDOWS
alterparam state=2
reset
save out_p out_n
tran $&step_c $&hold_c 0 $&step_c
let vd = v(out_p) - v(out_n)
wrdata noise_static_hold.txt vd
alterparam state=0
reset
save out_p out_n
tran $&step_c $&reset_c 0 $&step_c
let vd = v(out_p) - v(out_n)
wrdata noise_static_reset.txt vd
echo "static_hold_s = $&hold_c" > noise_static_head.txt
echo "static_reset_s = $&reset_c" >> noise_static_head.txt
echo "static_skip_s = $&skip_c" >> noise_static_head.txt
echo "step_s = $&step_c" >> noise_static_head.txt

* CYCLES
alterparam state=3
reset
save out_p out_n
let stop = (warm_c + cycles_c)*period_c
tran $&cycle_step_c $&stop 0 $&cycle_step_c
let vd = v(out_p) - v(out_n)
echo "cycles = $&cycles_c" > noise_cycles.txt
let k = 1
while k <= cycles_c
  let t = (warm_c + k)*period_c - 5n
  meas tran vd_v find vd at=$&t
  let cycle = k
  print cycle vd_v >> noise_cycles.txt
  let k = k + 1
end
}]

# FIGURES
# Columns of a wrdata file with a header line of names: {names {..} rows {{..} ..}}
proc ::ortho::noise::read_columns {path what names} {
    set text [ortho::params::read_text $path $what]
    set lines [split [string trim $text] \n]
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$head ne $names} {
        error "$what $path has the columns '[join $head]', not '[join $names]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $names]} {
            error "$what $path line $number holds [llength $row] values, not [llength $names]"
        }
        foreach value $row {
            if {![ortho::params::decimal $value]} {
                error "$what $path line $number: '$value' is not a number"
            }
        }
        lappend rows $row
    }
    return $rows
}

# "name = value" lines (ortho::linearity::read_values) as a dict, each name once
proc ::ortho::noise::read_settings {path what names} {
    set result {}
    foreach {name value} [ortho::linearity::read_values $path $what] {
        if {[dict exists $result $name]} {
            error "$what $path gives $name twice"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$what $path has no $name"
        }
    }
    return $result
}

# STATIC HOLD CASE
# rms (V) of Vd about its time-weighted mean from `skip` on, with the length of
# the record: {rms R length T points N}
proc ::ortho::noise::record_rms {rows skip} {
    set times {}
    set values {}
    set last ""
    foreach row $rows {
        lassign $row time value
        if {$last ne "" && $time < $last} {
            error "the static record goes back in time at [format %.4g $time] s"
        }
        set last $time
        if {$time >= $skip} {
            lappend times $time
            lappend values $value
        }
    }
    if {[llength $times] < 100} {
        error "the static record holds [llength $times] points after [format %.4g $skip] s, fewer than 100"
    }
    set length [expr {[lindex $times end] - [lindex $times 0]}]
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
    }
    set mean [expr {$area / $length}]
    set power 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        # exact integral of the square of the linear segment
        set a [expr {$v0 - $mean}]
        set b [expr {$v1 - $mean}]
        set power [expr {$power + ($a * $a + $a * $b + $b * $b) / 3.0 * ($t1 - $t0)}]
    }
    return [dict create rms [expr {sqrt($power / $length)}] length $length points [llength $times]]
}

# Variance (V^2) that a record of `length` s, taken about its mean, holds of the
# output density S (V/rtHz, a list of frequency density pairs), as integrals of
# S^2 (1 - sinc^2(f T)): `full` over the whole spectrum, and `shaped` over the
# whole spectrum with the sinc^4(f step) of a trnoise source, which interpolates
# linearly between its points. S is a straight line in log-log between its
# points. `points` is the number of independent samples of the record,
# T (integral P)^2 / integral P^2 with P the shaped integrand.
proc ::ortho::noise::band_variance {spectrum length step} {
    if {[llength $spectrum] < 2} {
        error "the .noise spectrum holds fewer than two points"
    }
    set lowest [lindex $spectrum 0 0]
    if {$lowest > 0.1 / $length} {
        error "the .noise spectrum starts at $lowest Hz, above a tenth of 1/T ([format %.3g [expr {0.1 / $length}]] Hz)"
    }
    if {[lindex $spectrum end 0] < 5.0 / $step} {
        error "the .noise spectrum ends at [lindex $spectrum end 0] Hz, below five times the noise rate of [format %.3g [expr {1.0 / $step}]] Hz"
    }
    set full 0.0
    set shaped 0.0
    set square 0.0
    foreach low [lrange $spectrum 0 end-1] high [lrange $spectrum 1 end] {
        lassign $low f0 s0
        lassign $high f1 s1
        if {$f1 <= $f0 || $s0 <= 0 || $s1 <= 0} {
            error "the .noise spectrum is not rising in frequency with positive densities at $f0 Hz"
        }
        set slope [expr {log($s1 * $s1 / ($s0 * $s0)) / log($f1 / $f0)}]
        set steps 40
        set ratio [expr {pow($f1 / $f0, 1.0 / $steps)}]
        set f $f0
        set previous ""
        for {set i 0} {$i <= $steps} {incr i} {
            if {$i == $steps} {
                set f $f1
            }
            set density [expr {$s0 * $s0 * pow($f / $f0, $slope) * (1.0 - pow([sinc [expr {$f * $length}]], 2))}]
            set weighted [expr {$density * pow([sinc [expr {$f * $step}]], 4)}]
            if {$previous ne ""} {
                lassign $previous g p q
                set width [expr {$f - $g}]
                set full [expr {$full + ($p + $density) / 2.0 * $width}]
                set shaped [expr {$shaped + ($q + $weighted) / 2.0 * $width}]
                set square [expr {$square + ($q * $q + $weighted * $weighted) / 2.0 * $width}]
            }
            set previous [list $f $density $weighted]
            set f [expr {$f * $ratio}]
        }
    }
    return [dict create full $full shaped $shaped points [expr {$length * $shaped * $shaped / $square}]]
}

proc ::ortho::noise::sinc {x} {
    if {abs($x) < 1e-12} {
        return 1.0
    }
    set pi [expr {acos(-1.0)}]
    return [expr {sin($pi * $x) / ($pi * $x)}]
}

# BUDGET
# A binary raw file of ngspice with real data: {names {..} points {{..} ..}}
proc ::ortho::noise::read_raw {path} {
    if {![file exists $path]} {
        error "raw file $path is missing"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        error "raw file $path has no binary data"
    }
    set head [split [string range $data 0 [expr {$marker - 1}]] \n]
    set count ""
    set points ""
    set names {}
    set in_names 0
    foreach line $head {
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "raw file $path holds '$flags' data, not real"
        }
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[string match Variables:* $line]} {
            set in_names 1
            continue
        }
        if {$in_names && [regexp {^\s+\d+\s+(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count} {
        error "raw file $path: its header does not give $count names and a point count"
    }
    set body [string range $data [expr {$marker + 8}] end]
    if {[string length $body] != 8 * $count * $points} {
        error "raw file $path holds [string length $body] bytes of data, not [expr {8 * $count * $points}]"
    }
    binary scan $body d* values
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        lappend rows [lrange $values [expr {$point * $count}] [expr {($point + 1) * $count - 1}]]
    }
    return [dict create names $names points $rows]
}

# Output noise power (V^2) of each column of a .noise raw file from its lowest to
# its highest frequency, straight lines in log-log between the points, as a list
# of name and power pairs (ngspice repeats some component names)
proc ::ortho::noise::powers {raw} {
    set names [dict get $raw names]
    set rows [dict get $raw points]
    if {[lindex $names 0] ne "frequency"} {
        error "the .noise raw file does not start with the frequency"
    }
    set result {}
    set count [llength $names]
    for {set column 1} {$column < $count} {incr column} {
        set sum 0.0
        foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
            set f0 [lindex $low 0]
            set f1 [lindex $high 0]
            set p0 [expr {[lindex $low $column] ** 2}]
            set p1 [expr {[lindex $high $column] ** 2}]
            if {$p0 <= 0 || $p1 <= 0} {
                set sum [expr {$sum + ($p0 + $p1) / 2.0 * ($f1 - $f0)}]
                continue
            }
            # power law between the points
            set exponent [expr {log($p1 / $p0) / log($f1 / $f0)}]
            if {abs($exponent + 1.0) < 1e-9} {
                set sum [expr {$sum + $p0 * $f0 * log($f1 / $f0)}]
            } else {
                set sum [expr {$sum + $p0 * $f0 / ($exponent + 1.0) * (pow($f1 / $f0, $exponent + 1.0) - 1.0)}]
            }
        }
        lappend result [lindex $names $column] $sum
    }
    return $result
}

# The groups that the deck wrote: {{name N devices {..}} ..} in the deck's order
proc ::ortho::noise::read_groups {path} {
    set text [ortho::params::read_text $path "group file"]
    set lines [split [string trim $text] \n]
    if {![regexp {^groups (\d+)$} [lindex $lines 0] -> count]} {
        error "group file $path does not start with 'groups N'"
    }
    set groups {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words kind index
        if {$kind eq "group" && [llength $words] == 3 && $index == [llength $groups] + 1} {
            lappend groups [dict create name [lindex $words 2] devices {}]
        } elseif {$kind eq "member" && [llength $words] > 2 && $index == [llength $groups]} {
            set group [lindex $groups end]
            dict lappend group devices {*}[lrange $words 2 end]
            lset groups end $group
        } else {
            error "group file $path: '$line' is not 'group K NAME' or 'member K DEVICE ..' in order"
        }
    }
    if {[llength $groups] != $count} {
        error "group file $path lists [llength $groups] groups, not $count"
    }
    foreach group $groups {
        if {[llength [dict get $group devices]] == 0} {
            error "group file $path: [dict get $group name] has no device"
        }
    }
    return $groups
}

# Output noise power of one phase by group, with the total, the flicker part and
# the part that no group carries: {total T flicker F uncovered U groups {name P ..}}
proc ::ortho::noise::phase_budget {raw groups} {
    set pairs [powers $raw]
    set total ""
    set flicker 0.0
    set device {}
    foreach {name power} $pairs {
        if {$name eq "onoise_spectrum"} {
            set total $power
        } elseif {[string match onoise_*_flicker $name]} {
            set flicker [expr {$flicker + $power}]
        } elseif {[string match onoise_* $name]} {
            dict set device [string range $name 7 end] $power
        }
    }
    if {$total eq "" || $total <= 0} {
        error "the .noise raw file has no positive onoise_spectrum"
    }
    set shares {}
    set covered 0.0
    foreach group $groups {
        set sum 0.0
        foreach name [dict get $group devices] {
            if {![dict exists $device $name]} {
                error "the .noise raw file has no contribution of $name"
            }
            set sum [expr {$sum + [dict get $device $name]}]
        }
        dict set shares [dict get $group name] $sum
        set covered [expr {$covered + $sum}]
    }
    return [dict create total $total flicker $flicker uncovered [expr {$total - $covered}] groups $shares]
}

# CYCLES
# Standard deviation (V) of the held Vd over the cycles of the file
proc ::ortho::noise::cycles_spread {path} {
    set pairs [ortho::linearity::read_values $path "cycle file"]
    if {[lindex $pairs 0] ne "cycles"} {
        error "cycle file $path does not start with 'cycles = N'"
    }
    set count [lindex $pairs 1]
    if {![string is entier -strict $count] || $count < 2} {
        error "cycle file $path: cycles = $count, not a count of at least 2"
    }
    set values {}
    foreach {key value} [lrange $pairs 2 end] {
        set index [expr {[llength $values] / 2 + 1}]
        if {[llength $values] % 2 == 0} {
            if {$key ne "cycle" || $value != $index} {
                error "cycle file $path: cycle $index is missing (found '$key = $value')"
            }
            lappend values $value
        } else {
            if {$key ne "vd_v"} {
                error "cycle file $path: cycle [expr {$index - 1}] has '$key', not vd_v"
            }
            lappend values $value
        }
    }
    set held [lmap {cycle value} $values {set value}]
    if {[llength $values] % 2 != 0} {
        error "cycle file $path: the last cycle has no vd_v"
    }
    if {[llength $held] != $count} {
        error "cycle file $path holds [llength $held] cycles, not the $count the deck sets"
    }
    set mean [expr {[tcl::mathop::+ {*}$held] / double($count)}]
    set sum 0.0
    foreach value $held {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# The name and value of the greatest value of a name value list
proc ::ortho::noise::greatest {pairs} {
    set best ""
    foreach {name value} $pairs {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# STATIC WINDOWS
# One static window of a run folder against the .noise of its phase:
# {rms R reference N ratio Q sigma S samples P loss L expected E}. The reference
# is the .noise of the phase weighted by the sinc^4(f step) of trnoise. The ratio
# expects 1 less what the sources leave out (flicker, induced gate noise, bulk
# and gate resistance): `expected` is the .noise of the sources themselves
# (noise_carried) over all of .noise, in the same weighted band.
proc ::ortho::noise::window {folder phase length skip step} {
    set record [record_rms [read_columns [file join $folder noise_static_$phase.txt] "static $phase record" {time vd}] $skip]
    set expected_length [expr {$length - $skip}]
    if {[dict get $record length] < 0.99 * $expected_length} {
        error "the static $phase record spans [format %.4g [dict get $record length]] s of the [format %.4g $expected_length] s set"
    }
    set spectrum [read_columns [file join $folder noise_spectrum_$phase.txt] ".noise spectrum of $phase" {frequency onoise_spectrum}]
    set carried [read_columns [file join $folder noise_carried_$phase.txt] "carried .noise of $phase" {frequency carried}]
    if {[lmap row $carried {lindex $row 0}] ne [lmap row $spectrum {lindex $row 0}]} {
        error "the carried .noise of $phase is not on the frequencies of its .noise spectrum"
    }
    set band [band_variance $spectrum [dict get $record length] $step]
    set carried_band [band_variance $carried [dict get $record length] $step]
    set reference [expr {sqrt([dict get $band shaped])}]
    set ratio [expr {[dict get $record rms] / $reference}]
    return [dict create rms [dict get $record rms] reference $reference ratio $ratio \
        sigma [expr {$ratio / sqrt(2.0 * [dict get $band points])}] samples [dict get $band points] \
        loss [expr {100.0 * (1.0 - sqrt([dict get $band shaped] / [dict get $band full]))}] \
        expected [expr {sqrt([dict get $carried_band shaped] / [dict get $band shaped])}]]
}

# The window whose ratio lies farther from 1, the first on a tie: {phase P ..}
proc ::ortho::noise::worse {windows} {
    set best ""
    foreach {phase window} $windows {
        set distance [expr {abs([dict get $window ratio] - 1.0)}]
        if {$best eq "" || $distance > [lindex $best 0]} {
            set best [list $distance $phase $window]
        }
    }
    return [dict merge [dict create phase [lindex $best 1]] [lindex $best 2]]
}

# REPORT
# Figures of a run folder of the noise bench, as "name = value" lines. The budget
# of every group in each phase goes to noise_budget.txt in the folder. The method
# ratio is that of the worse static window.
proc ::ortho::noise::report {folder} {
    variable phases
    variable unsourced_limit
    set head [read_settings [file join $folder noise_static_head.txt] "static head" {static_hold_s static_reset_s static_skip_s step_s}]
    dict with head {}
    set groups [read_groups [file join $folder noise_groups.txt]]
    foreach phase $phases {
        set raw($phase) [read_raw [file join $folder noise_$phase.raw]]
    }
    set windows {}
    foreach phase {hold reset} {
        dict set windows $phase [window $folder $phase [dict get $head static_${phase}_s] $static_skip_s $step_s]
    }

    set budget [list [format "%-20s %14s %14s %14s" group {*}[lmap phase $phases {format "%s_uv" $phase}]]]
    set results {}
    foreach phase $phases {
        dict set results $phase [phase_budget $raw($phase) $groups]
    }
    foreach group $groups {
        set name [dict get $group name]
        set row [list $name]
        foreach phase $phases {
            lappend row [format %.3f [expr {sqrt([dict get $results $phase groups $name]) * 1e6}]]
        }
        lappend budget [format "%-20s %14s %14s %14s" {*}$row]
    }
    set channel [open [file join $folder noise_budget.txt] w]
    puts $channel [join $budget \n]
    close $channel

    set hold [cycles_spread [file join $folder noise_cycles.txt]]

    set lines {}
    dict for {phase window} $windows {
        dict with window {}
        lappend lines [format "static_%s_trnoise_uv = %.3f" $phase [expr {$rms * 1e6}]]
        lappend lines [format "static_%s_noise_uv = %.3f" $phase [expr {$reference * 1e6}]]
        lappend lines [format "static_%s_samples = %.0f" $phase $samples]
        lappend lines [format "static_%s_loss_pct = %.2f" $phase $loss]
        lappend lines [format "static_%s_expected = %.4f" $phase $expected]
        lappend lines [format "static_%s_ratio = %.4f" $phase $ratio]
        lappend lines [format "static_%s_sigma = %.4f" $phase $sigma]
    }
    set worst [worse $windows]
    lappend lines [format "trnoise_to_noise_ratio = %.4f" [dict get $worst ratio]]
    lappend lines [format "trnoise_ratio_sigma = %.4f" [dict get $worst sigma]]
    set shares {}
    foreach phase $phases {
        set result [dict get $results $phase]
        set total [dict get $result total]
        set unsourced [expr {100.0 * [dict get $result uncovered] / $total}]
        lappend shares $phase $unsourced
        lappend lines [format "noise_%s_uv = %.3f" $phase [expr {sqrt($total) * 1e6}]]
        lappend lines [format "flicker_%s_pct = %.3f" $phase [expr {100.0 * [dict get $result flicker] / $total}]]
    }
    lassign [greatest $shares] phase unsourced
    if {$unsourced > $unsourced_limit} {
        error "in $phase, [format %.2f $unsourced] % of the .noise output power comes from elements without a source"
    }
    lappend lines [format "unsourced_pct = %.4f" $unsourced]
    lappend lines "cycles = [lindex [ortho::linearity::read_values [file join $folder noise_cycles.txt] {cycle file}] 1]"
    lappend lines [format "hold_noise_mv = %.5f" [expr {$hold * 1e3}]]
    return $lines
}

# DECK AGAINST NETLIST
# Groups a written deck names, in order, as the lines it wrote for them
proc ::ortho::noise::deck_groups {text} {
    set result {}
    set previous ""
    foreach line [split $text \n] {
        if {[regexp {^\.param use(\d+)=1$} $line -> index] && [string match "\\* *: * x *, drain *" $previous]} {
            if {$index != [llength $result] + 1} {
                error "the deck's source $index follows [llength $result] groups"
            }
            lappend result [string range $previous 2 end]
        }
        set previous $line
    }
    return $result
}

# A deck's use<K> settings mean nothing on a netlist whose groups differ from
# those it was written from, so the two lists must be the same
proc ::ortho::noise::check_deck_groups {text groups deck netlist} {
    set written [deck_groups $text]
    set expected [lmap group $groups {
        dict with group {}
        format "%s: %d x %s, drain %s, gate %s, source %s" $name [llength $devices] $model $d $g $s
    }]
    if {[llength $written] != [llength $expected]} {
        error "$deck holds [llength $written] noise groups, $netlist [llength $expected]: it was written from another netlist"
    }
    foreach line $written other $expected {
        if {$line ne $other} {
            error "$deck has group '$line' where $netlist has '$other': it was written from another netlist"
        }
    }
}

# use<K> settings of the noise bench that leave only the groups named, or the
# groups whose channel joins one of the pairs of nets
proc ::ortho::noise::keep_settings {groups names {channels {}}} {
    set found {}
    set settings {}
    set index 0
    foreach group $groups {
        incr index
        set name [dict get $group name]
        set channel [lsort [lmap net [list [dict get $group d] [dict get $group s]] {regsub {__.*$} $net ""}]]
        set pair [lsearch -inline -exact [lmap pair $channels {lsort $pair}] $channel]
        if {$name in $names} {
            lappend found $name
        } elseif {$pair ne ""} {
            lappend found $pair
        } else {
            lappend settings use$index 0
        }
    }
    foreach name $names {
        if {$name ni $found} {
            error "the integrator netlist has no device group $name"
        }
    }
    foreach pair $channels {
        if {[lsort $pair] ni $found} {
            error "the integrator netlist has no device group between [join $pair { and }]"
        }
    }
    return $settings
}
