# Runs check decks of benches/checks on the built netlists, one run folder each.
# NAME runs a complete deck; NAME@CORNER makes a plain deck of a bench without
# models at one corner of the limits. A FORM@CORNER of the list below runs a bench
# of benches/ with other settings of its parameters.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require ortho::runs
package require ortho::params
package require ortho::limits
package require ortho::compare
package require ortho::linearity
package require ortho::noise

# FORMS OF THE BENCHES
# linearity9: nine charges from 0 to qfs in eighths, in an order that is not rising,
# and the zero-charge frame after the qfs frame, from the DC-aided start.
# warmup: from uncharged capacitors, four zero-charge frames, then half scale, zero,
# full scale and zero, to count the frames that the warm-up needs.
# ktc: the noise bench with the sources of the pre-charge switches alone, for the
# sampled reset noise on Cf against kT/C; sixty cycles and short static windows.
# ktc_track: the same with the sources of the track switches alone.
# ktc_tile: ktc on the tile's extraction, the pre-charge switches found by the nets
# of their channels, since the extracted devices carry no names of the schematic.
# frames: the noise bench's 30 cycles in the frame of the limits (500 ns reset with
# the SC-CMFB refresh clocked, 440 ns gate, 1 us hold) against its short cycles.
# trnoise_cycles: the deck with trnoise sources in the cycles, against the
# trrandom cycles of the sign-off deck.
# precharge_doubled: the deck of the planted noise patch, whose static reset
# window must leave the method row's limits; two cycles only.
# A form runs on the schematic unless it names the extracted netlist. The committed
# noise bench is written from the extraction, so the schematic forms of the noise
# bench take the deck that make check-integrator writes from the schematic.
set forms {
    linearity9 {deck linearity settings {frames 10 warm 1 uncharged 0
        charge_1 0.5 charge_2 0 charge_3 0.75 charge_4 0.25 charge_5 0.125
        charge_6 0.875 charge_7 0.375 charge_8 0.625 charge_9 1 charge_10 0}}
    warmup {deck linearity settings {frames 8 warm 0 uncharged 1
        charge_1 0 charge_2 0 charge_3 0 charge_4 0 charge_5 0.5
        charge_6 0 charge_7 1 charge_8 0}}
    ktc {deck build/benches/noise_schematic settings {cycles 60 warm 1 static_hold 0.3u static_reset 0.3u} keep {xsw.xprep xsw.xpren}}
    ktc_track {deck build/benches/noise_schematic settings {cycles 60 warm 1 static_hold 0.3u static_reset 0.3u} keep {xsw.xtrkp xsw.xtrkn}}
    ktc_tile {deck noise netlist extracted settings {cycles 60 warm 1 static_hold 0.3u static_reset 0.3u}
        channels {{xdut.vg_p vrst_p} {xdut.vg_n vrst_n}}}
    frames {deck build/benches/noise_schematic settings {cycle_reset 500n cycle_gate 440n cycle_hold 1u refresh 1 static_hold 0.3u static_reset 0.3u}}
    trnoise_cycles {deck build/benches/noise_trnoise settings {static_hold 0.3u static_reset 0.3u}}
    precharge_doubled {deck build/planted/noise settings {cycles 2 warm 0}}
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh benches/checks/run.tcl DECK\[@CORNER\] ..."
    exit 1
}
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set netlists [file join $root build netlist]
set extracted [file join $root build extracted]
set limits [file join $root signoff integrator.limits.toml]

if {[catch {
    set folders {}
    foreach item $argv {
        lassign [split $item @] name corner_name
        set path [file join $here $name.sp]
        set settings {}
        set integrator [file join $netlists integrator.spice]
        if {[dict exists $forms $name]} {
            if {$corner_name eq ""} {
                error "$name is a form of a bench and needs a corner: $name@CORNER"
            }
            set deck [dict get $forms $name deck]
            if {[string first / $deck] >= 0} {
                set path [file join $root $deck.sp]
            } else {
                set path [file join [file dirname $here] $deck.sp]
            }
            set settings [dict get $forms $name settings]
            if {[dict exists $forms $name netlist]} {
                if {[dict get $forms $name netlist] ne "extracted"} {
                    error "form $name names netlist '[dict get $forms $name netlist]', not extracted"
                }
                set integrator [file join $extracted integrator.spice]
                if {![file exists $integrator]} {
                    error "$integrator is missing (signoff extract signoff/integrator.toml integrator)"
                }
            }

            # NOISE SOURCES
            # The deck's use<K> follow the groups it was written from, so they must be
            # the groups of the netlist that the run includes.
            set bench [ortho::params::read_text $path "bench deck"]
            if {[regexp -line {^\* Written by ortho-sizer bench noise} $bench]} {
                set groups [dict get [ortho::noise::netlist_groups [ortho::params::read_text $integrator "integrator netlist"]] groups]
                ortho::noise::check_deck_groups $bench $groups $path $integrator
                set names [expr {[dict exists $forms $name keep] ? [dict get $forms $name keep] : {}}]
                set channels [expr {[dict exists $forms $name channels] ? [dict get $forms $name channels] : {}}]
                if {[llength $names] || [llength $channels]} {
                    lappend settings {*}[ortho::noise::keep_settings $groups $names $channels]
                }
            }
        }
        if {$corner_name ne ""} {
            set corners [ortho::limits::corners $limits]
            set index [lsearch -exact [lmap corner $corners {dict get $corner name}] $corner_name]
            if {$index < 0} {
                error "no corner $corner_name in $limits"
            }
            set text [ortho::compare::deck $path [lindex $corners $index] [list $integrator] "" $settings]
        } else {
            set text [ortho::params::read_text $path "check deck"]
            if {![regexp -line {^\.include build/(netlist|extracted)/} $text]} {
                error "check deck $name.sp includes no netlist of build/netlist or build/extracted"
            }
            regsub -all -line {^\.include build/netlist/} $text ".include $netlists/" text
            regsub -all -line {^\.include build/extracted/} $text ".include [file join $root build extracted]/" text
        }
        set folder [file join $root build runs checks [string map {@ _} $item]]
        ortho::runs::prepare $folder $text
        lappend folders $folder
    }
    ortho::runs::run_or_fail $folders $jobs "check"
    foreach item $argv folder $folders {
        if {[file exists [file join $folder noise_cycles.txt]]} {
            foreach line [ortho::noise::report $folder] {
                puts "$item: $line"
            }
            continue
        }
        if {[file exists [file join $folder linearity_frames.txt]]} {
            foreach line [ortho::linearity::frames_report $folder] {
                puts "$item: $line"
            }
            continue
        }
        dict for {key value} [ortho::runs::figures $folder] {
            puts "$item: $key = $value"
        }
    }
} message]} {
    puts stderr "checks: $message"
    exit 1
}
