source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::noise
package require ortho::limits
package require ortho::linearity
package require ortho::sizer

set figures_script [file join $root benches noise_figures.tcl]
set boltzmann 1.380649e-23

# NETLISTS
set small_netlist {
.subckt top vdd vss a b out
XAMP a b out vdd vss amp
XC1 out vss cap_cmim w=10e-6 l=10e-6 m=1
.ends
.subckt amp in_p in_n out vdd vss
XP1 out in_p mid vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XP2 out in_p mid vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XN1 out in_n vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XD1 vss vss vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XT mid bias vdd vdd sg13_hv_pmos w=2u
+ l=2u ng=1 m=1
.ends
}

proc small_devices {{text ""}} {
    if {$text eq ""} {
        set text $::small_netlist
    }
    ortho::noise::devices [ortho::noise::subckts $text] top xdut {vdd 0 in_a in_b y}
}

test flatten-names {inner nets and devices take the ngspice names, ports the bench nets} -body {
    lmap device [small_devices] {list [dict get $device name] [dict get $device d] [dict get $device g] [dict get $device s]}
} -result {{n.xdut.xamp.xp1.nsg13_hv_pmos y in_a xdut.xamp.mid} {n.xdut.xamp.xp2.nsg13_hv_pmos y in_a xdut.xamp.mid} {n.xdut.xamp.xn1.nsg13_hv_nmos y in_b 0} {n.xdut.xamp.xd1.nsg13_hv_nmos 0 0 0} {n.xdut.xamp.xt.nsg13_hv_pmos xdut.xamp.mid xdut.xamp.bias vdd}}

test flatten-groups {parallel fingers form one group, a dummy none} -body {
    lmap group [ortho::noise::groups [small_devices] xdut] {list [dict get $group name] [llength [dict get $group devices]]}
} -result {{xamp.xp 2} {xamp.xn 1} {xamp.xt 1}}

test flatten-pieces {fingers on pieces of one extracted net form one group, its source on the first finger's pieces} -body {
    set devices {}
    foreach {path d s} {x.x0 x.da__a1 x.s__b1 x.x1 x.da__a2 x.s__b2} {
        lappend devices [dict create path $path name n.$path.nsg13_hv_pmos model sg13_hv_pmos d $d g x.ga s $s b vdd]
    }
    set group [lindex [ortho::noise::groups $devices x] 0]
    list [llength [ortho::noise::groups $devices x]] [dict get $group d] [dict get $group s] [llength [dict get $group devices]]
} -result {1 x.da__a1 x.s__b1 2}

test flatten-first-definition {the first definition of a cell holds, as in ngspice} -body {
    set text "$small_netlist\n.subckt amp in_p in_n out vdd vss\nXQ out in_p vss vss sg13_hv_nmos w=2u l=1u\n.ends\n"
    llength [small_devices "[string map {XP2 XP2} $text]"]
} -result 5

test flatten-unknown-element {a MOS element line stops the parse} -body {
    small_devices [string map {{XN1 out in_n vss vss sg13_hv_nmos} {MN1 out in_n vss vss nmos}} $small_netlist]
} -returnCodes error -result {cell amp: element 'mn1' is neither a subcircuit instance nor a passive part}

test flatten-unknown-cell {an instance of a cell that is neither in the netlist nor the kit stops the parse} -body {
    small_devices [string map {{vdd vss amp} {vdd vss amp2}} $small_netlist]
} -returnCodes error -result {cell top: xamp is a 'amp2', which is neither a cell of the netlist nor a kit device}

test flatten-port-count {a bench with the wrong number of nets stops the parse} -body {
    ortho::noise::devices [ortho::noise::subckts $small_netlist] top xdut {vdd 0 a}
} -returnCodes error -result {cell top has 5 ports, the bench gives 3 nets}

test flatten-no-ends {a cell without .ends stops the parse} -body {
    ortho::noise::subckts ".subckt a x\nXP x x x x sg13_hv_nmos\n"
} -returnCodes error -result {netlist: .subckt a has no .ends}

test deck-sources {one unit source a group in each branch and one scaled source, the drive by the device's polarity} -body {
    set deck [ortho::noise::deck [ortho::noise::groups [small_devices] xdut] netlist.spice]
    list [regexp -all -line {^VNU\d+ } $deck] [regexp -all -line {^BN\d+ } $deck] \
        [regexp -line {^BN1 y xdut.xamp.mid I=.*\(\{off1\}-v\(in_a\)\)/\{off1\}} $deck] \
        [regexp -line {^BN2 y 0 I=.*\(v\(in_b\)-\{off2\}\)/\(\{vdd\}-\{off2\}\)} $deck] \
        [regexp {@n.xdut.xamp.xp1.nsg13_hv_pmos\[sid\] \+ @n.xdut.xamp.xp2.nsg13_hv_pmos\[sid\]} $deck]
} -result {6 3 1 1 1}

# The unit source lines of a deck by branch of its .if on the cycles' state
proc unit_sources {deck} {
    set lines [split $deck \n]
    set start [lsearch -exact $lines ".if (state == 3)"]
    set middle [lsearch -exact -start $start $lines ".else"]
    set stop [lsearch -exact -start $start $lines ".endif"]
    if {$start < 0 || $middle < $start || $stop < $middle} {
        error "the deck has no .if (state == 3) block of unit sources"
    }
    return [list [lrange $lines $start+1 $middle-1] [lrange $lines $middle+1 $stop-1]]
}

test deck-sources-by-state {the cycles carry trrandom Gaussian sources with no seed of their own, the static windows trnoise} -body {
    set deck [ortho::noise::deck [ortho::noise::groups [small_devices] xdut] netlist.spice]
    lassign [unit_sources $deck] cycles static
    list [llength $cycles] [llength [lsearch -all -regexp $cycles {^VNU\d+ nu\d+ 0 dc 0 trrandom\(2 \{cycle_step\} 0 \{sqrt\(0.5/cycle_step\)\} 0\)$}]] \
        [llength $static] [llength [lsearch -all -regexp $static {^VNU\d+ nu\d+ 0 dc 0 trnoise\(\{sqrt\(0.5/step\)\} \{step\} 0 0\)$}]] \
        [regexp -nocase -line {^\s*(\.option.*seed|set\s+rndseed|setseed)} $deck]
} -result {3 3 3 3 0}

test deck-trnoise-cycles {the deck of trnoise cycles differs from the sign-off deck only in the cycles' sources and its title} -body {
    set groups [ortho::noise::groups [small_devices] xdut]
    set signoff [split [ortho::noise::deck $groups netlist.spice] \n]
    set check [split [ortho::noise::deck $groups netlist.spice trnoise] \n]
    set differ {}
    foreach a $signoff b $check {
        if {$a ne $b} {
            lappend differ [regsub {^(\S+) .*$} $a {\1}] [regsub {^VNU\d+ nu\d+ 0 dc 0 } $b ""]
        }
    }
    list [expr {[llength $signoff] == [llength $check]}] $differ
} -result {1 {* {* 3 groups of parallel fingers, trnoise in the cycles. make views writes it again; never edit it.} VNU1 {trnoise({sqrt(0.5/cycle_step)} {cycle_step} 0 0)} VNU2 {trnoise({sqrt(0.5/cycle_step)} {cycle_step} 0 0)} VNU3 {trnoise({sqrt(0.5/cycle_step)} {cycle_step} 0 0)}}}

test deck-cycles-unknown {cycle sources of another kind fail} -body {
    ortho::noise::deck [ortho::noise::groups [small_devices] xdut] netlist.spice trrandom4
} -returnCodes error -result {cycle sources 'trrandom4' are neither trrandom nor trnoise}

test deck-committed {the committed noise bench is the one the extracted tile gives} -body {
    set netlist build/extracted/integrator.spice
    set cells [ortho::noise::subckts [ortho::params::read_text [file join $root $netlist] netlist]]
    set groups [ortho::noise::groups [ortho::noise::devices $cells integrator xdut $ortho::noise::ports] xdut]
    expr {[ortho::noise::deck $groups $netlist] eq [ortho::params::read_text [file join $root benches noise.sp] deck]}
} -result 1

# STATIC CASE
# A triangle wave of amplitude a between its peaks, n_points apart, has an rms
# of a/sqrt(3) about its mean over whole periods.
proc triangle {amplitude count spacing} {
    set rows {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend rows [list [expr {$k * $spacing}] [expr {$k % 2 ? $amplitude : -$amplitude}]]
    }
    return $rows
}

test record-rms {a triangle wave's rms is its amplitude over sqrt 3} -body {
    set record [ortho::noise::record_rms [triangle 1e-4 2000 1e-9] 0]
    format %.6f [expr {[dict get $record rms] / (1e-4 / sqrt(3.0))}]
} -result 1.000000

test record-skip {points before the skip are left out} -body {
    set rows [concat {{0 5.0}} [lmap row [triangle 1e-4 2000 1e-9] {list [expr {[lindex $row 0] + 1e-9}] [lindex $row 1]}]]
    dict get [ortho::noise::record_rms $rows 1e-9] points
} -result 2001

test record-backwards {a record that goes back in time fails} -body {
    set rows [triangle 1e-4 200 1e-9]
    lset rows 50 0 1e-9
    ortho::noise::record_rms $rows 0
} -returnCodes error -result {the static record goes back in time at 1e-09 s}

test record-short {a record of fewer than 100 points after the skip fails} -body {
    ortho::noise::record_rms [triangle 1e-4 120 1e-9] 30e-9
} -returnCodes error -result {the static record holds 91 points after 3e-08 s, fewer than 100}

# A flat density S0 from 1 kHz to 10 GHz: full = S0^2 (F - 1/(2T)) and shaped =
# S0^2 (1/(3 step) - 1/(2T)) to well under 1 %, since the integral of sinc^4 is 1/3.
proc flat_spectrum {density} {
    lmap exponent {3 4 5 6 7 8 9 10} {list [expr {10.0 ** $exponent}] $density}
}

test band-flat {a flat density against its integral by hand} -body {
    set band [ortho::noise::band_variance [flat_spectrum 1e-8] 2e-6 1e-9]
    list [format %.3f [expr {[dict get $band full] / (1e-16 * (1e10 - 0.25e6))}]] \
        [format %.2f [expr {[dict get $band shaped] / (1e-16 * (1.0 / 3e-9 - 0.25e6))}]]
} -result {1.000 1.00}

test band-step {halving the noise rate halves the shaped band by hand} -body {
    set fine [ortho::noise::band_variance [flat_spectrum 1e-8] 2e-6 1e-9]
    set coarse [ortho::noise::band_variance [flat_spectrum 1e-8] 2e-6 2e-9]
    format %.3f [expr {[dict get $coarse shaped] / [dict get $fine shaped]}]
} -result 0.500

# A density S^2 = K f (K = 1e-25 V^2/Hz^2) up to 100 GHz: the integral of
# f sinc^4(f step) is ln 2 / (pi step)^2, and 1 - sinc^2(f T) changes it by under
# 1e-5. A sinc^2 weight in its place would not converge, and a factor of 2 in
# the step moves it by 4.
foreach step {1e-9 2e-9} {
    test band-sloped-$step "a rising density weighted by sinc^4 at a step of $step s against its integral by hand" -body {
        set spectrum [lmap exponent {3 4 5 6 7 8 9 10 11} {list [expr {10.0 ** $exponent}] [expr {sqrt(1e-25 * 10.0 ** $exponent)}]}]
        set band [ortho::noise::band_variance $spectrum 2e-6 $step]
        expr {abs([dict get $band shaped] / (1e-25 * log(2.0) / (acos(-1.0) * $step) ** 2) - 1.0) < 0.002}
    } -result 1
}

test band-short-spectrum {a spectrum that ends below five times the noise rate fails} -body {
    ortho::noise::band_variance [lrange [flat_spectrum 1e-8] 0 end-1] 2e-6 1e-9
} -returnCodes error -result {the .noise spectrum ends at 1000000000.0 Hz, below five times the noise rate of 1e+09 Hz}

test band-late-start {a spectrum that starts above a tenth of 1/T fails} -body {
    ortho::noise::band_variance [lrange [flat_spectrum 1e-8] 2 end] 2e-6 1e-9
} -returnCodes error -result {the .noise spectrum starts at 100000.0 Hz, above a tenth of 1/T (5e+04 Hz)}

test band-falling {a spectrum whose frequencies do not rise fails} -body {
    set spectrum [flat_spectrum 1e-8]
    lset spectrum 3 0 1e4
    ortho::noise::band_variance $spectrum 2e-6 1e-9
} -returnCodes error -result {the .noise spectrum is not rising in frequency with positive densities at 100000.0 Hz}

# RUN FOLDERS
# The files of a run of benches/noise.sp, made up: each static record a triangle
# wave, the spectra flat, each phase's raw file with two groups of one device.
proc write_raw {path names rows} {
    set head [list "Title: * made up" "Date: today" "Plotname: Noise Spectral Density Curves" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: [llength $rows]" "Variables:"]
    set index 0
    foreach name $names {
        lappend head "\t$index\t$name\tvoltage-density"
        incr index
    }
    set channel [open $path wb]
    puts -nonewline $channel "[join $head \n]\nBinary:\n"
    foreach row $rows {
        puts -nonewline $channel [binary format d* $row]
    }
    close $channel
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# density: V/rtHz of the flat spectra; hold and reset: ratio of each static
# record to its weighted .noise, set by the triangle's amplitude; carried: the
# .noise of the sources over all of .noise, in power; cycles: held Vd values;
# unsourced: each phase's power on elements without a source, against 1 on the
# one device of xota.xa and 2 on the two of xsw.xb (1 V^2/Hz at 1e-16 scale
# each, so 1 is 1000 uV over 1 kHz to 10 GHz).
proc run_folder {name args} {
    set options [dict merge {hold 1.0 reset 1.0 carried {hold 1.0 reset 1.0} cycles {} set_cycles "" density 1e-8 unsourced {reset 0 integrate 0 hold 0} points 4000} $args]
    dict with options {}
    set folder [file join $::scratch noise_runs $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder noise_static_head.txt] "static_hold_s = 4.05e-6\nstatic_reset_s = 4.05e-6\nstatic_skip_s = 5e-8\nstep_s = 1e-9\n"
    set spectrum [flat_spectrum $density]
    set band [ortho::noise::band_variance $spectrum 4e-6 1e-9]
    foreach phase {hold reset} {
        set amplitude [expr {[set $phase] * sqrt([dict get $band shaped]) * sqrt(3.0)}]
        set rows [lmap row [triangle $amplitude $points 1e-9] {list [expr {[lindex $row 0] + 5e-8}] [expr {[lindex $row 1] - 1.0}]}]
        write_text [file join $folder noise_static_$phase.txt] " time vd\n[join [lmap row $rows {format { %.10e %.10e} {*}$row}] \n]\n"
        write_text [file join $folder noise_spectrum_$phase.txt] " frequency onoise_spectrum\n[join [lmap row $spectrum {format { %.10e %.10e} {*}$row}] \n]\n"
        set share [dict get $carried $phase]
        write_text [file join $folder noise_carried_$phase.txt] " frequency carried\n[join [lmap row $spectrum {format { %.10e %.10e} [lindex $row 0] [expr {[lindex $row 1] * sqrt($share)}]}] \n]\n"
    }
    write_text [file join $folder noise_groups.txt] "groups 2\ngroup 1 xota.xa\nmember 1 n.xa1.n\ngroup 2 xsw.xb\nmember 2 n.xb1.n n.xb2.n\n"
    foreach phase {reset integrate hold} {
        # four parts of the total power: 1 on xa, 2 on xb, the rest without a source
        set rest [dict get $unsourced $phase]
        set total [expr {1.0 + 2.0 + $rest}]
        set rows {}
        foreach f {1e3 1e6 1e9 1e10} {
            set xa [expr {$density * sqrt(1.0)}]
            set xb1 [expr {$density * sqrt(0.5)}]
            set xb2 [expr {$density * sqrt(1.5)}]
            lappend rows [list $f [expr {$density * sqrt($total)}] $xa $xb1 $xb2 [expr {$density * 0.1}]]
        }
        write_raw [file join $folder noise_$phase.raw] \
            {frequency onoise_spectrum onoise_n.xa1.n onoise_n.xb1.n onoise_n.xb2.n onoise_n.xb2.n_flicker} $rows
    }
    if {$set_cycles eq ""} {
        set set_cycles [llength $cycles]
    }
    set lines [list "cycles = $set_cycles"]
    set k 0
    foreach value $cycles {
        incr k
        lappend lines [format "cycle = %.10e" $k] [format "vd_v = %.9e" $value]
    }
    write_text [file join $folder noise_cycles.txt] "[join $lines \n]\n"
    return $folder
}

proc report_value {folder name} {
    foreach line [ortho::noise::report $folder] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no $name in the report"
}

# The verdict of the locked row on a figure: pass or fail
proc judge {row value} {
    set spec [dict get [ortho::limits::rows [file join $::root signoff integrator.limits.toml]] $row]
    if {[dict exists $spec min] && $value < [dict get $spec min]} {
        return fail
    }
    if {[dict exists $spec max] && $value > [dict get $spec max]} {
        return fail
    }
    return pass
}

set alternating [lmap k [lrange {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30} 0 end] {expr {$k % 2 ? -1.0003 : -0.9997}}]

foreach {label ratio verdict} {inside_low 0.8505 pass past_low 0.8495 fail inside_high 1.1495 pass past_high 1.1505 fail} {
    foreach phase {hold reset} {
        test ratio-$phase-$label "a static $phase window at $ratio of .noise gives that ratio and the row says $verdict" -body {
            set value [report_value [run_folder ratio_${phase}_$label $phase $ratio cycles $alternating] trnoise_to_noise_ratio]
            list $value [judge noise_method $value]
        } -result [list $ratio $verdict]
    }
}

foreach {label hold reset result} {
    reset_worse 0.95 1.08 1.0800
    hold_worse 1.08 0.95 1.0800
    low_worse 0.91 1.07 0.9100
    high_worse 1.07 0.91 0.9100
} {
    test ratio-$label "hold $hold and reset $reset give the one farther from 1" -body {
        report_value [run_folder ratio_$label hold $hold reset $reset cycles $alternating] trnoise_to_noise_ratio
    } -result $result
}

test worse-tie {two windows as far from 1 give the first} -body {
    dict get [ortho::noise::worse {hold {ratio 0.75 sigma 1} reset {ratio 1.25 sigma 2}}] phase
} -result hold

test window-expected {the expected ratio is the .noise of the sources over all of .noise, weighted} -body {
    set folder [run_folder expected carried {hold 0.98 reset 1.02} cycles $alternating]
    list [report_value $folder static_hold_expected] [report_value $folder static_reset_expected]
} -result [list [format %.4f [expr {sqrt(0.98)}]] [format %.4f [expr {sqrt(1.02)}]]]

foreach phase {hold reset} {
    test carried-missing-$phase "a missing carried .noise of $phase fails" -body {
        set folder [run_folder carried_missing_$phase cycles $alternating]
        file delete [file join $folder noise_carried_$phase.txt]
        ortho::noise::report $folder
    } -returnCodes error -match glob -result "carried .noise of $phase *noise_carried_$phase.txt does not exist"
}

test carried-frequencies {a carried .noise on other frequencies than the spectrum fails} -body {
    set folder [run_folder carried_frequencies cycles $alternating]
    set path [file join $folder noise_carried_reset.txt]
    write_text $path [string map {1.0000000000e+06 2.0000000000e+06} [ortho::params::read_text $path carried]]
    ortho::noise::report $folder
} -returnCodes error -result {the carried .noise of reset is not on the frequencies of its .noise spectrum}

test cycles-known {thirty cycles at -1 V plus and minus 0.3 mV give 0.3 mV sqrt(30/29)} -body {
    report_value [run_folder cycles_known cycles $alternating] hold_noise_mv
} -result [format %.5f [expr {0.3 * sqrt(30.0 / 29.0)}]]

test cycles-limit {a spread just past 2 mV fails the row and one just inside passes} -body {
    set inside [report_value [run_folder cycles_inside cycles [lmap v $alternating {expr {-1.0 + ($v + 1.0) / 0.0003 * 0.001930}}]] hold_noise_mv]
    set past [report_value [run_folder cycles_past cycles [lmap v $alternating {expr {-1.0 + ($v + 1.0) / 0.0003 * 0.001970}}]] hold_noise_mv]
    list $inside [judge hold_noise $inside] $past [judge hold_noise $past]
} -result {1.96299 pass 2.00368 fail}

test cycles-fewer {fewer cycles than the deck sets fail} -body {
    ortho::noise::report [run_folder cycles_fewer cycles [lrange $alternating 0 28] set_cycles 30]
} -returnCodes error -match glob -result {cycle file *noise_cycles.txt holds 29 cycles, not the 30 the deck sets}

test cycles-garbled {a garbled held value fails} -body {
    set folder [run_folder cycles_garbled cycles $alternating]
    set path [file join $folder noise_cycles.txt]
    write_text $path [string map {{vd_v = -9.997000000e-01} {vd_v = -9.99x7e-01}} [ortho::params::read_text $path cycles]]
    ortho::noise::report $folder
} -returnCodes error -match glob -result {cycle file *noise_cycles.txt line 5: vd_v '-9.99x7e-01' is not a number}

test cycles-nan {a nan held value fails} -body {
    set folder [run_folder cycles_nan cycles $alternating]
    set path [file join $folder noise_cycles.txt]
    write_text $path [regsub {vd_v = -1.000300000e\+00} [ortho::params::read_text $path cycles] {vd_v = nan}]
    ortho::noise::report $folder
} -returnCodes error -match glob -result {cycle file *noise_cycles.txt line 3: vd_v 'nan' is not a number}

test cycles-missing {a cycle that is missing from the sequence fails} -body {
    set folder [run_folder cycles_gap cycles $alternating]
    set path [file join $folder noise_cycles.txt]
    write_text $path [string map {{cycle = 2.0000000000e+00} {cycle = 3.0000000000e+00}} [ortho::params::read_text $path cycles]]
    ortho::noise::report $folder
} -returnCodes error -match glob -result {cycle file *noise_cycles.txt: cycle 2 is missing (found 'cycle = 3.0000000000e+00')}

test static-early-end {a static record that stops before the set time fails} -body {
    ortho::noise::report [run_folder static_short points 3000 cycles $alternating]
} -returnCodes error -result {the static hold record spans 3e-06 s of the 4e-06 s set}

foreach phase {hold reset} {
    test static-missing-$phase "a missing static $phase record fails" -body {
        set folder [run_folder static_missing_$phase cycles $alternating]
        file delete [file join $folder noise_static_$phase.txt]
        ortho::noise::report $folder
    } -returnCodes error -match glob -result "static $phase record *noise_static_$phase.txt does not exist"

    test spectrum-missing-$phase "a missing .noise spectrum of $phase fails" -body {
        set folder [run_folder spectrum_missing_$phase cycles $alternating]
        file delete [file join $folder noise_spectrum_$phase.txt]
        ortho::noise::report $folder
    } -returnCodes error -match glob -result ".noise spectrum of $phase *noise_spectrum_$phase.txt does not exist"
}

test static-head-garbled {a static head without the reset window's time fails} -body {
    set folder [run_folder head_garbled cycles $alternating]
    write_text [file join $folder noise_static_head.txt] "static_hold_s = 4.05e-6\nstatic_skip_s = 5e-8\nstep_s = 1e-9\n"
    ortho::noise::report $folder
} -returnCodes error -match glob -result {static head *noise_static_head.txt has no static_reset_s}

test raw-truncated {a raw file cut short fails} -body {
    set folder [run_folder raw_cut cycles $alternating]
    set path [file join $folder noise_reset.raw]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-8]
    close $channel
    ortho::noise::report $folder
} -returnCodes error -match glob -result {raw file *noise_reset.raw holds 184 bytes of data, not 192}

test groups-garbled {a group file out of order fails} -body {
    set folder [run_folder groups_garbled cycles $alternating]
    write_text [file join $folder noise_groups.txt] "groups 2\ngroup 2 xsw.xb\nmember 2 n.xb1.n\n"
    ortho::noise::report $folder
} -returnCodes error -match glob -result {group file *noise_groups.txt: 'group 2 xsw.xb' is not 'group K NAME' or 'member K DEVICE ..' in order}

test budget-shares {each group's power in each phase, the flicker part apart} -body {
    set folder [run_folder budget cycles $alternating unsourced {reset 0.01 integrate 0 hold 0}]
    ortho::noise::report $folder
    lrange [split [ortho::params::read_text [file join $folder noise_budget.txt] budget] \n] 1 2
} -result [list [format "%-20s %14s %14s %14s" xota.xa 1000.000 1000.000 1000.000] [format "%-20s %14s %14s %14s" xsw.xb 1414.213 1414.213 1414.213]]

foreach {label shares phase} {
    hold_last {reset 0.001 integrate 0.002 hold 0.004} hold
    reset_first {reset 0.004 integrate 0.002 hold 0.001} reset
} {
    test unsourced-$label "the greatest part without a source over the phases, in $phase" -body {
        report_value [run_folder unsourced_$label cycles $alternating unsourced $shares] unsourced_pct
    } -result [format %.4f [expr {100.0 * 0.004 / 3.004}]]
}

test unsourced-limit {a phase with more than 1 % of its noise on elements without a source fails} -body {
    ortho::noise::report [run_folder unsourced_over cycles $alternating unsourced {reset 0 integrate 0.031 hold 0}]
} -returnCodes error -result {in integrate, 1.02 % of the .noise output power comes from elements without a source}

# HAND CHECKS
# Figures of the committed runs (tests/cases/noise/README)
set noise_cases [file join $root tests cases noise]

proc post_value {path name} {
    set pairs [ortho::linearity::read_values $path "post output"]
    if {![dict exists $pairs $name]} {
        error "$path has no $name"
    }
    return [dict get $pairs $name]
}

# Cf of one side by hand: 8 units of 25.36 um x 25.36 um at 1.5 fF/um^2 times the
# cap corner's area factor and 40 aF/um of edge
proc hand_cf {{factor 1.0}} {
    expr {8 * (25.36 ** 2 * 1.5e-15 * $factor + 4 * 25.36 * 40e-18)}
}

# Both hand checks allow 20 %: a factor of 2 in noise power moves the rms by 41 %
# up or 29 % down. The 60 cycles of ktc@tt know their rms to 9 % (1 sigma).
# Reset kT/C by hand (mV): the far plate of Cf sits on the OTA output, held
# through about 1/gm1, so the switch of resistance R leaves R/(R + 1/gm1) of
# kT/Cf across Cf. R of each switch and gm1 are the sizer's at tt; both sides add.
proc hand_reset_ktc {} {
    set sizing [ortho::sizer::read_sizing [file join $::root build integrator sizing.tcl]]
    set tt [dict get $sizing predicted tt]
    set output [expr {1.0 / [dict get $tt gm1]}]
    set share 0.0
    foreach side {preset_low preset_high} {
        set resistance [dict get $tt ron $side]
        set share [expr {$share + $resistance / ($resistance + $output)}]
    }
    return [expr {sqrt($::boltzmann * 300.15 / [hand_cf] * $share) * 1e3}]
}

test kt-hand {the reset noise of the pre-charge switches alone against kT/C by hand, within 20 %} -body {
    set hand [hand_reset_ktc]
    set ratio [expr {[post_value [file join $noise_cases ktc_tt.post] hold_noise_mv] / $hand}]
    list [format %.4f $hand] [expr {$ratio > 0.8 && $ratio < 1.2}]
} -result {0.0225 1}

test kt-hand-planted {a factor of 2 in the sampled power either way, or the far plate taken as held ideally, is caught} -body {
    set measured [post_value [file join $noise_cases ktc_tt.post] hold_noise_mv]
    set hand [hand_reset_ktc]
    set ideal [expr {sqrt(2.0 * $::boltzmann * 300.15 / [hand_cf]) * 1e3}]
    list [expr {abs($measured * sqrt(2.0) / $hand - 1.0) < 0.2}] [expr {abs($measured / sqrt(2.0) / $hand - 1.0) < 0.2}] \
        [expr {abs($measured / $ideal - 1.0) < 0.2}]
} -result {0 0 0}

test kt-track-hand {the sampled noise of the track switches alone against kT csrc by hand, within 20 %} -body {
    # When a track switch opens, csrc keeps the noise that its resistance put across
    # it, and the charge it let through stays on Cf. The virtual ground presents
    # beta / (2 pi f Cf) in series at the crossover f of the integrate loop, the
    # mean of the DM and CM loops for a source on one side, so R/(R + R_vg) of
    # kT csrc is sampled. R, the crossovers and the OTA's input capacitance are the
    # sizer's at tt; both sides add.
    set sizing [ortho::sizer::read_sizing [file join $root build integrator sizing.tcl]]
    set tt [dict get $sizing predicted_schematic tt]
    set csrc 1e-12
    set cf [hand_cf]
    set beta [expr {$cf / ($cf + $csrc + [dict get $tt cin])}]
    set virtual 0.0
    foreach loop {ugf_dm_integrate ugf_cm_integrate} {
        set virtual [expr {$virtual + 0.5 * $beta / (2.0 * acos(-1.0) * [dict get $tt $loop] * $cf)}]
    }
    set resistance [dict get $tt ron track]
    set share [expr {$resistance / ($resistance + $virtual)}]
    set hand [expr {sqrt(2.0 * $::boltzmann * 300.15 * $csrc * $share) / $cf * 1e3}]
    set measured [post_value [file join $noise_cases ktc_track_tt.post] hold_noise_mv]
    set ratio [expr {$measured / $hand}]
    list [format %.4f $hand] [expr {$ratio > 0.8 && $ratio < 1.2}] \
        [expr {$ratio * 2.0 < 1.2}] [expr {$ratio / 2.0 > 0.8}]
} -result {0.0104 1 0 0}

# The tt hold spectrum read off at the centres of quarter-decade bands from
# 300 kHz to 3 GHz (nV/rtHz), as in the hand table of *Noise, CMRR, PSRR and
# offset*. Each band's power takes 1 - sinc^2(f T) of the record and the source's
# sinc^4(f step) at its centre.
set hand_spectrum {18.25 15.95 14.5 13.65 13.13 12.84 12.66 12.52 12.32 11.75 10.01 6.152 2.845 1.426 0.8898 0.5836}

proc hand_band {weight} {
    set record 1.75e-6
    set step 1e-9
    set sum 0.0
    set index 0
    foreach density $::hand_spectrum {
        set low [expr {3e5 * 10.0 ** ($index / 4.0)}]
        set high [expr {3e5 * 10.0 ** (($index + 1) / 4.0)}]
        set centre [expr {sqrt($low * $high)}]
        set power [expr {($density * 1e-9) ** 2 * ($high - $low) * (1.0 - [ortho::noise::sinc [expr {$centre * $record}]] ** 2)}]
        switch -- $weight {
            sinc4 {set power [expr {$power * [ortho::noise::sinc [expr {$centre * $step}]] ** 4}]}
            sinc2 {set power [expr {$power * [ortho::noise::sinc [expr {$centre * $step}]] ** 2}]}
            nyquist {if {$centre > 0.5 / $step} {set power 0.0}}
        }
        set sum [expr {$sum + $power}]
        incr index
    }
    return [expr {sqrt($sum) * 1e6}]
}

test weighted-band-hand {the bench's weighted .noise of the tt hold window against the hand table, within 2 %} -body {
    set bench [post_value [file join $noise_cases tt.post] static_hold_noise_uv]
    set hand [hand_band sinc4]
    list [format %.1f $hand] [expr {abs($bench / $hand - 1.0) < 0.02}] \
        [expr {abs($bench / [hand_band sinc2] - 1.0) < 0.02}] [expr {abs($bench / [hand_band nyquist] - 1.0) < 0.02}] \
        [expr {abs($bench * sqrt(2.0) / $hand - 1.0) < 0.02}] [expr {abs($bench / sqrt(2.0) / $hand - 1.0) < 0.02}]
} -result {157.4 1 0 0 0 0}

# The budget is of a run on the schematic, so the sizer's figure is its schematic form, without
# the wiring allowances and the shield
test ota-hand {the OTA's share of .noise in hold against the sizer's figure, within 20 %} -body {
    set sizing [ortho::sizer::read_sizing [file join $root build integrator sizing.tcl]]
    set predicted [dict get $sizing predicted_schematic tt hold_noise_mv]
    set budget [split [string trim [ortho::params::read_text [file join $noise_cases tt.budget] budget]] \n]
    set power 0.0
    foreach line [lrange $budget 1 end] {
        lassign $line name reset integrate hold
        if {[regexp {^xota\.(xpair\.xm[ab]|xsrc[pn]|xsink[pn]|xcmfb[pn])$} $name]} {
            set power [expr {$power + ($hold * 1e-3) ** 2}]
        }
    }
    set ratio [expr {sqrt($power) / $predicted}]
    list [format %.3f [expr {sqrt($power)}]] [expr {$ratio > 0.8 && $ratio < 1.2}] \
        [expr {$ratio * sqrt(2.0) < 1.2}] [expr {$ratio / sqrt(2.0) > 0.8}]
} -result {0.154 1 0 0}

test cmrr-dm-hand {the CMRR bench's differential transfer against 1/(2 pi f Cf) by hand at every corner, within 1 %} -body {
    lmap {corner factor} {tt 1.0 ss_hot 1.1 ff_cold 0.9} {
        set cf [hand_cf $factor]
        set hand [expr {1.0 / (2.0 * acos(-1.0) * 1e6 * $cf) / 1e3}]
        set simulated [post_value [file join $noise_cases cmrr_$corner.txt] dm_transimpedance_kohm]
        expr {abs($simulated / $hand - 1.0) < 0.01}
    }
} -result {1 1 1}

test committed-ratio {the committed runs meet the method row at every corner} -body {
    lmap corner {tt ss_hot ff_cold} {
        judge noise_method [post_value [file join $noise_cases $corner.post] trnoise_to_noise_ratio]
    }
} -result {pass pass pass}

test committed-windows {every window's expected ratio lies at least 3.5 sigma inside both limits at every corner} -body {
    lmap corner {tt ss_hot ff_cold} {
        set path [file join $noise_cases $corner.post]
        set least ""
        foreach window {hold reset} {
            set expected [post_value $path static_${window}_expected]
            set sigma [post_value $path static_${window}_sigma]
            foreach distance [list [expr {($expected - 0.85) / $sigma}] [expr {(1.15 - $expected) / $sigma}]] {
                if {$least eq "" || $distance < $least} {
                    set least $distance
                }
            }
        }
        expr {$least >= 3.5}
    }
} -result {1 1 1}

test planted-doubling {the planted doubling of the pre-charge sources takes the reset window and the row past the limit} -body {
    set path [file join $noise_cases precharge_doubled_tt.post]
    set ratio [post_value $path trnoise_to_noise_ratio]
    list [expr {$ratio == [post_value $path static_reset_ratio]}] [judge noise_method $ratio] \
        [judge noise_method [post_value $path static_hold_ratio]]
} -result {1 fail pass}

test trnoise-cycles {the trnoise cycles agree with the trrandom cycles of the sign-off deck within their spread} -body {
    # 30 values give each standard deviation to 13 % (1 sigma), 18 % for the ratio
    set trrandom [post_value [file join $noise_cases tt.post] hold_noise_mv]
    set trnoise [post_value [file join $noise_cases trnoise_cycles_tt.post] hold_noise_mv]
    expr {abs(log($trnoise / $trrandom)) < 2.0 * sqrt(2.0) * 0.13}
} -result 1

# POST SCRIPT
set saved [array get env SIGNOFF_DIR]

test script-unset {without SIGNOFF_DIR the script exits 1} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    run [info nameofexecutable] $figures_script
} -cleanup {
    array set env $saved
} -result {1 {noise_figures: SIGNOFF_DIR is not set}}

test script-prints {the script prints the figures of a run folder} -setup {
    set env(SIGNOFF_DIR) [run_folder script cycles $alternating]
} -body {
    lassign [run [info nameofexecutable] $figures_script] status output
    list $status [regexp -line "^hold_noise_mv = [format %.5f [expr {0.3 * sqrt(30.0 / 29.0)}]]\$" $output] [regexp -line {^trnoise_to_noise_ratio = 1.0000$} $output]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {0 1 1}

test script-broken {a folder without the cycle file makes the script exit 1} -setup {
    set folder [run_folder script_broken cycles $alternating]
    file delete [file join $folder noise_cycles.txt]
    set env(SIGNOFF_DIR) $folder
} -body {
    lassign [run [info nameofexecutable] $figures_script] status output
    list $status [string match "noise_figures: cycle file *noise_cycles.txt does not exist" $output]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {1 1}

cleanupTests
