source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::linearity
package require ortho::params

set fit_script [file join $root benches linearity_fit.tcl]
set settling_script [file join $root benches settling_error.tcl]

# FRAMES
# Frames at the given charges (pC) with Vd from a command prefix that takes the
# charge, in the dict form that read_frames gives
proc frames {charges transfer} {
    set result {}
    set k 0
    foreach charge $charges {
        incr k
        lappend result [dict create frame $k charge_pc $charge vd_v [{*}$transfer $charge] cm_v 1.695]
    }
    return $result
}

# The file that benches/linearity.sp writes, from frames as above
proc frame_text {frames {count ""} {qfs 7.75}} {
    if {$count eq ""} {
        set count [llength $frames]
    }
    set lines [list "frames = $count" [format "qfs_pc = %.10e" $qfs]]
    foreach frame $frames {
        dict for {key value} $frame {
            lappend lines [format "%s = %.10e" $key $value]
        }
    }
    return "[join $lines \n]\n"
}

proc line {zero slope charge} {
    expr {$zero + $slope * $charge}
}

# A straight line with one frame moved by offset volts
proc bent {index offset charge} {
    set vd [expr {-1.0 + 0.258 * $charge}]
    if {$charge == [lindex $::ci_charges $index]} {
        set vd [expr {$vd + $offset}]
    }
    return $vd
}

proc quadratic {a charge} {
    expr {-1.0 + 0.258 * $charge + $a * $charge * $charge}
}

# The order of benches/linearity.sp, in pC of qfs = 7.75 pC
set ci_charges {3.875 0.0 5.8125 1.9375 7.75 0.0}

# Largest distance from the least-squares line for a frame moved by d at one
# charge: the moved frame lies (1 - h) d off the line, h its leverage
proc moved_distance {charges index d} {
    set n [llength $charges]
    set mean [expr {[tcl::mathop::+ {*}$charges] / double($n)}]
    set sxx 0.0
    foreach q $charges {
        set sxx [expr {$sxx + ($q - $mean) ** 2}]
    }
    set q [lindex $charges $index]
    set h [expr {1.0 / $n + ($q - $mean) ** 2 / $sxx}]
    return [expr {(1.0 - $h) * $d}]
}

# FIT
test fit-line {frames on a line give its slope in mV/pC and no distance} -body {
    set result [ortho::linearity::fit [frames $ci_charges {line -1.0 0.258}]]
    list [format %.6f [dict get $result gain_mv_per_pc]] [format %.6f [dict get $result zero_v]] \
        [expr {[dict get $result nonlinearity_pct] < 1e-9}]
} -result {258.000000 -1.000000 1}

# The middle frame (1.9375 pC is the fourth) moved so that it lies just inside or
# just past 0.25 % of 2 V, 5 mV, from the fitted line
set leverage_one [moved_distance $ci_charges 3 1.0]
test fit-just-inside {a frame 4.99 mV from the fitted line reads under 0.25 %} -body {
    set d [expr {0.00499 / $leverage_one}]
    set result [ortho::linearity::fit [frames $ci_charges [list bent 3 $d]]]
    list [format %.4f [dict get $result nonlinearity_pct]] [expr {[dict get $result nonlinearity_pct] <= 0.25}] \
        [dict get $result frame]
} -result {0.2495 1 4}

test fit-just-past {a frame 5.01 mV from the fitted line reads over 0.25 %} -body {
    set d [expr {0.00501 / $leverage_one}]
    set result [ortho::linearity::fit [frames $ci_charges [list bent 3 $d]]]
    list [format %.4f [dict get $result nonlinearity_pct]] [expr {[dict get $result nonlinearity_pct] > 0.25}]
} -result {0.2505 1}

test fit-negative {a frame below the line counts as much as one above it} -body {
    set d [expr {-0.00501 / $leverage_one}]
    set result [ortho::linearity::fit [frames $ci_charges [list bent 3 $d]]]
    list [format %.4f [dict get $result nonlinearity_pct]] [expr {[dict get $result distance_v] < 0}]
} -result {0.2505 1}

# Two frames off the line by unequal amounts of opposite sign, in both orders: the
# larger distance wins whichever frame carries it
proc two_bent {up down charge} {
    set vd [expr {-1.0 + 0.258 * $charge}]
    if {$charge == 5.8125} {
        set vd [expr {$vd + $up}]
    }
    if {$charge == 1.9375} {
        set vd [expr {$vd + $down}]
    }
    return $vd
}
test fit-largest-positive {a larger positive distance wins over a smaller negative one} -body {
    set result [ortho::linearity::fit [frames $ci_charges {two_bent 0.004 -0.002}]]
    list [dict get $result frame] [expr {[dict get $result distance_v] > 0}]
} -result {3 1}

test fit-largest-negative {a larger negative distance wins over a smaller positive one} -body {
    set result [ortho::linearity::fit [frames $ci_charges {two_bent 0.002 -0.004}]]
    list [dict get $result frame] [expr {[dict get $result distance_v] < 0}]
} -result {4 1}

# Hand figure: Vd = -1 + 0.258 q + a q^2 at the bench's charges, x = q/qfs at
# 0.5, 0, 0.75, 0.25, 1 and 0. The line through x^2 over these x: mean x 5/12,
# Sxx 5/6, Sxy 25/32, so slope 0.9375 and offset 0.3125 - 0.9375 * 5/12 = -0.078125.
# The largest distance is 0.140625 at x = 1 (and -0.140625 at x = 0.5), times
# a qfs^2 = 60.06 mV for a = 1 mV/pC^2: 8.446 mV, 0.4223 % of 2 V. The slope is
# 258 + 0.9375 a qfs = 265.266 mV/pC.
test fit-quadratic {a quadratic transfer reads its hand-computed distance and slope} -body {
    set result [ortho::linearity::fit [frames $ci_charges {quadratic 0.001}]]
    list [format %.4f [dict get $result nonlinearity_pct]] [format %.3f [dict get $result gain_mv_per_pc]]
} -result {0.4223 265.266}

test fit-few-frames {two frames give no distances} -body {
    ortho::linearity::fit [frames {0.0 7.75} {line -1.0 0.258}]
} -returnCodes error -result {2 frames, fewer than the 3 a line and its distances need}

test fit-one-charge {frames of one charge fit no line} -body {
    ortho::linearity::fit [frames {3.0 3.0 3.0} {line -1.0 0.258}]
} -returnCodes error -result {the frames hold one charge only, so no line can be fitted}

test fit-nan {a nan Vd fails} -body {
    set bad [frames $ci_charges {line -1.0 0.258}]
    lset bad 2 [dict replace [lindex $bad 2] vd_v nan]
    ortho::linearity::fit $bad
} -returnCodes error -result {frame 3: vd_v is missing or not a number}

# ZERO LEVEL
test zero-frame {the zero-charge frame after the qfs frame is the one read} -body {
    set list [frames $ci_charges {line -1.0 0.258}]
    lset list 5 [dict replace [lindex $list 5] vd_v -1.002]
    dict get [ortho::linearity::zero_frame $list 7.75] vd_v
} -result -1.002

test zero-frame-none {frames without a zero after qfs fail} -body {
    ortho::linearity::zero_frame [frames {3.875 0.0 7.75 1.9375} {line -1.0 0.258}] 7.75
} -returnCodes error -result {the frames hold 0 zero-charge frames right after a full-scale frame, not one}

test zero-frame-two {two zero frames after qfs fail} -body {
    ortho::linearity::zero_frame [frames {7.75 0.0 3.875 7.75 0.0} {line -1.0 0.258}] 7.75
} -returnCodes error -result {the frames hold 2 zero-charge frames right after a full-scale frame, not one}

# The zero_level row's bounds, -1.05 and -0.95 V, with the level just inside and just
# past each, as the report prints it
proc zero_report {level} {
    set list [frames $::ci_charges {line -1.0 0.258}]
    lset list 5 [dict replace [lindex $list 5] vd_v $level]
    set path [file join $::scratch linearity_zero]
    file mkdir $path
    set channel [open [file join $path linearity_frames.txt] w]
    puts -nonewline $channel [frame_text $list]
    close $channel
    set lines [ortho::linearity::frames_report $path]
    regexp {zero_vd_v = (\S+)} [join $lines \n] -> value
    list $value [expr {$value >= -1.05 && $value <= -0.95}]
}
test zero-inside-low {a level of -1.0499 V is inside the row} -body {
    zero_report -1.0499
} -result {-1.0499000 1}
test zero-past-low {a level of -1.0501 V is past the row} -body {
    zero_report -1.0501
} -result {-1.0501000 0}
test zero-inside-high {a level of -0.9501 V is inside the row} -body {
    zero_report -0.9501
} -result {-0.9501000 1}
test zero-past-high {a level of -0.9499 V is past the row} -body {
    zero_report -0.9499
} -result {-0.9499000 0}

# FRAME FILES
proc frame_file {name text} {
    set path [file join $::scratch linearity_$name]
    file delete -force $path
    file mkdir $path
    set channel [open [file join $path linearity_frames.txt] w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
set good [frame_text [frames $ci_charges {line -1.0 0.258}]]

test file-good {a good file gives every frame} -body {
    set read [ortho::linearity::read_frames [file join [frame_file good $good] linearity_frames.txt]]
    list [dict get $read frames] [dict get $read qfs_pc] [llength [dict get $read list]] \
        [dict get [lindex [dict get $read list] 4] charge_pc]
} -result {6 7.7500000000e+00 6 7.7500000000e+00}

test file-missing {no file fails} -body {
    file delete -force [file join $scratch linearity_none]
    file mkdir [file join $scratch linearity_none]
    ortho::linearity::frames_report [file join $scratch linearity_none]
} -returnCodes error -match glob -result {frame file */linearity_none/linearity_frames.txt does not exist}

test file-missing-frame {a frame left out fails and names it} -body {
    set list [frames $ci_charges {line -1.0 0.258}]
    set list [lreplace $list 2 2]
    # frames 1, 2, 4, 5 and 6 as the deck numbers them, of the 6 it sets
    set k 0
    set list [lmap frame $list {dict replace $frame frame [lindex {1 2 4 5 6} [expr {[incr k] - 1}]]}]
    ortho::linearity::frames_report [frame_file gap [frame_text $list 6]]
} -returnCodes error -match glob -result {frame file *: frame 3 is missing (the next one is frame 4*)}

test file-fewer {fewer frames than the deck sets fail} -body {
    ortho::linearity::frames_report [frame_file fewer [frame_text [frames $ci_charges {line -1.0 0.258}] 7]]
} -returnCodes error -match glob -result {frame file * holds 6 frames, fewer than the 7 the deck sets}

test file-more {more frames than the deck sets fail} -body {
    ortho::linearity::frames_report [frame_file more [frame_text [frames $ci_charges {line -1.0 0.258}] 5]]
} -returnCodes error -match glob -result {frame file * holds 6 frames, more than the 5 the deck sets}

test file-garbled {a line that is no 'name = value' fails} -body {
    ortho::linearity::frames_report [frame_file garbled [string map {"vd_v = " "vd_v "} $good]]
} -returnCodes error -match glob -result {frame file * line 5: 'vd_v *' is not 'name = value'}

test file-nan {a nan Vd fails} -body {
    regsub {vd_v = \S+} $good {vd_v = nan} text
    ortho::linearity::frames_report [frame_file nan $text]
} -returnCodes error -match glob -result {frame file * line 5: vd_v 'nan' is not a number}

test file-no-header {a file without its frame count fails} -body {
    ortho::linearity::frames_report [frame_file header [join [lrange [split $good \n] 1 end] \n]]
} -returnCodes error -match glob -result {frame file * does not start with 'frames = N' and 'qfs_pc = Q'}

test file-wrong-key {a frame with a key out of place fails} -body {
    ortho::linearity::frames_report [frame_file key [string map {cm_v vcm_v} $good]]
} -returnCodes error -match glob -result {frame file *: frame 1 holds 'frame charge_pc vd_v vcm_v', not 'frame charge_pc vd_v cm_v'}

test file-report {the report prints each frame, the line and the zero level} -body {
    set lines [ortho::linearity::frames_report [frame_file report $good]]
    list [llength $lines] [lindex $lines 0] [lsearch -inline $lines gain_mv_per_pc*] [lsearch -inline $lines zero_vd_v*]
} -result {23 {frame_1_charge_pc = 3.875} {gain_mv_per_pc = 258.000000} {zero_vd_v = -1.0000000}}

# SETTLING
test settling-hand {Vd 1 mV short of a 2 V step is 0.05 %} -body {
    format %.6f [ortho::linearity::settling {vd_zero_v -1.0 vd_gate_v 0.999 vd_hold_v 1.0}]
} -result 0.050000

test settling-either-side {an overshoot counts as much as a shortfall} -body {
    format %.6f [ortho::linearity::settling {vd_zero_v -1.0 vd_gate_v 1.001 vd_hold_v 1.0}]
} -result 0.050000

test settling-just-inside {an error of 3.99 mV on 2 V is under the 0.2 % of the row} -body {
    expr {[ortho::linearity::settling {vd_zero_v -1.0 vd_gate_v 0.99601 vd_hold_v 1.0}] <= 0.2}
} -result 1

test settling-just-past {an error of 4.01 mV on 2 V is over 0.2 %} -body {
    expr {[ortho::linearity::settling {vd_zero_v -1.0 vd_gate_v 0.99599 vd_hold_v 1.0}] > 0.2}
} -result 1

test settling-no-step {a charge that moves Vd by under 1 mV fails} -body {
    ortho::linearity::settling {vd_zero_v -1.0 vd_gate_v -1.0 vd_hold_v -0.9995}
} -returnCodes error -result {settling: the charge moves Vd by 0.5 mV, too little to settle against}

test settling-missing {a missing value fails} -body {
    ortho::linearity::settling {vd_zero_v -1.0 vd_hold_v 1.0}
} -returnCodes error -result {settling: vd_gate_v is missing}

proc settling_file {name text} {
    set path [file join $::scratch settling_$name]
    file delete -force $path
    file mkdir $path
    set channel [open [file join $path settling_values.txt] w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
test settling-file {the report reads the three values and prints the error} -body {
    ortho::linearity::settling_report [settling_file good "vd_zero_v = -1.0e+00\nvd_gate_v = 9.99e-01\nvd_hold_v = 1.0e+00\n"]
} -result {{vd_zero_v = -1} {vd_gate_v = 0.999} {vd_hold_v = 1} {settling_error_pct = 0.050000}}

test settling-file-nan {a nan in the file fails} -body {
    ortho::linearity::settling_report [settling_file nan "vd_zero_v = -1.0e+00\nvd_gate_v = nan\nvd_hold_v = 1.0e+00\n"]
} -returnCodes error -match glob -result {settling file * line 2: vd_gate_v 'nan' is not a number}

test settling-file-order {values out of order fail} -body {
    ortho::linearity::settling_report [settling_file order "vd_gate_v = 9.99e-01\nvd_zero_v = -1.0e+00\nvd_hold_v = 1.0e+00\n"]
} -returnCodes error -match glob -result {settling file * holds 'vd_gate_v vd_zero_v vd_hold_v', not 'vd_zero_v vd_gate_v vd_hold_v'}

test settling-file-empty {an empty file fails} -body {
    ortho::linearity::settling_report [settling_file empty ""]
} -returnCodes error -match glob -result {settling file * is empty}

# RUNS OF THIS RELEASE
# The frames that signoff's linearity runs wrote at tt, ss_hot and ff_cold
# (tests/cases/linearity/README says how they were made).
package require ortho::limits
set runs [file join $cases linearity]

# Cf of one side by hand from the netlist's cf_array: the kit's cmim_core has
# 1.5 fF/um2 times the cap corner's factor on the area and 40 aF/um on the edge
set cap_factor {typ 1.0 wcs 1.1 bcs 0.9}
proc hand_cf {netlist factor} {
    regexp {\.subckt cf_array .*?\.ends} $netlist body
    set total 0.0
    set units 0
    foreach {- w l} [regexp -all -inline -line {^XCFA\d+ top_a bottom_a cap_cmim w=(\S+) l=(\S+)} $body] {
        set w [expr {$w * 1e6}]
        set l [expr {$l * 1e6}]
        set total [expr {$total + 1.5e-15 * $factor * $w * $l + 40e-18 * 2 * ($w + $l)}]
        incr units
    }
    return [list $units $total]
}

test hand-slope {the slope of each corner's run is 2/Cf by hand within 0.2 %, Cf from the netlist and the cap corner} -body {
    set netlist [ortho::params::read_text [file join $root build netlist integrator.spice] "netlist"]
    set result {}
    foreach corner [ortho::limits::corners [file join $root signoff integrator.limits.toml]] {
        set name [dict get $corner name]
        lassign [hand_cf $netlist [dict get $cap_factor [dict get $corner cap]]] units cf
        set hand [expr {2.0 / $cf * 1e-9}]
        set line [ortho::linearity::fit [dict get [ortho::linearity::read_frames [file join $runs $name.frames]] list]]
        set ratio [expr {[dict get $line gain_mv_per_pc] / $hand}]
        lappend result $name $units [format %.1f $hand] [expr {abs($ratio - 1.0) < 0.002}]
    }
    set result
} -result {tt 8 258.1 1 ss_hot 8 234.7 1 ff_cold 8 286.6 1}

test hand-slope-sense {a swapped cap corner or a factor of 2 is outside the 0.2 % of hand-slope} -body {
    set netlist [ortho::params::read_text [file join $root build netlist integrator.spice] "netlist"]
    set line [ortho::linearity::fit [dict get [ortho::linearity::read_frames [file join $runs ss_hot.frames]] list]]
    set result {}
    foreach {cap scale} {bcs 1.0 wcs 2.0 wcs 0.5} {
        set hand [expr {$scale * 2.0 / [lindex [hand_cf $netlist [dict get $cap_factor $cap]] 1] * 1e-9}]
        lappend result [expr {abs([dict get $line gain_mv_per_pc] / $hand - 1.0) < 0.002}]
    }
    set result
} -result {0 0 0}

test runs-reproduce {the frames of each run reproduce the fit that its post script printed} -body {
    set result {}
    foreach name {tt ss_hot ff_cold} {
        set folder [file join $scratch run_$name]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $runs $name.frames] [file join $folder linearity_frames.txt]
        set printed [string trim [ortho::params::read_text [file join $runs $name.post] "post output"]]
        lappend result $name [expr {[join [ortho::linearity::frames_report $folder] \n] eq $printed}]
    }
    set result
} -result {tt 1 ss_hot 1 ff_cold 1}

# SAMPLES
# signoff draws the samples from the kit's *_mismatch sections. There cap_cmim
# draws its own area factor per instance unless the instance sets mm_ok to
# something other than 1, so the Cf units carry capacitor mismatch only while the
# kit's default holds and no instance of ours overrides it.
set kit_models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# Lines of a netlist's text that put mm_ok on a cap_cmim instance
proc mismatch_overrides {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*x\S*\s.*\scap_cmim\s} "$line "] && [regexp -nocase {\smm_ok\s*=} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

test kit-cap-mismatch-default {the kit's mismatch cap_cmim draws per instance with mm_ok 1 by default} -body {
    set text [ortho::params::read_text [file join $kit_models capacitors_mod_mismatch.lib] "kit models"]
    regexp {\.subckt cap_cmim .*?\.ends cap_cmim} $text body
    list [regexp -line {^\.param mm_ok=1\s*$} $body] \
        [regexp {cap_carea_mm='agauss\(1, 0\.01, \(mm_ok != 1 \? 0 : 1\)\)'} $body]
} -result {1 1}

test kit-cap-mismatch-sections {every cap corner's mismatch section loads the mismatch models} -body {
    set text [ortho::params::read_text [file join $kit_models cornerCAP.lib] "kit corners"]
    lmap section {cap_typ_mismatch cap_bcs_mismatch cap_wcs_mismatch} {
        regexp "\\.LIB $section\\s.*?\\.include capacitors_mod_mismatch\\.lib\\s+\\.ENDL $section" $text
    }
} -result {1 1 1}

test netlist-cap-mismatch {no cap_cmim instance of the integrator netlist sets mm_ok} -body {
    set text [ortho::params::read_text [file join $root build netlist integrator.spice] "netlist"]
    list [regexp -all -line {^X\S+ \S+ \S+ cap_cmim } $text] [mismatch_overrides $text]
} -result {24 {}}

test netlist-cap-mismatch-planted {an instance that sets mm_ok=0 is found} -body {
    mismatch_overrides "XC1 top_a bottom_a cap_cmim w=16e-6 l=16e-6 m=1\nXC2 top_a bottom_a cap_cmim w=16e-6 l=16e-6 mm_ok=0 m=1\n"
} -result {{XC2 top_a bottom_a cap_cmim w=16e-6 l=16e-6 mm_ok=0 m=1}}

# NODES INSIDE THE CELLS
# The benches reach inner nodes by path (xdut.vcmfb, xota.fold_p). ngspice takes an
# element on a path that names no node as a new node and ignores a nodeset on it
# with a warning only, so a renamed node would leave an aid unconnected or a start
# point unset. Each path must name a node of the subcircuit it passes through.

# {name {nodes instances}} of every subcircuit, instances as {instance subckt}
proc netlist_cells {text} {
    set cells {}
    set name ""
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            dict set cells $name [list [lrange $words 2 end] {}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set name ""
            continue
        }
        if {$name eq "" || [string match .* [lindex $words 0]]} {
            continue
        }
        set plain [lmap word [lrange $words 1 end] {if {[string first = $word] >= 0} break; set word}]
        lassign [dict get $cells $name] nodes instances
        if {[string match x* [lindex $words 0]]} {
            lappend instances [lindex $words 0] [lindex $plain end]
            set plain [lrange $plain 0 end-1]
        }
        dict set cells $name [list [concat $nodes $plain] $instances]
    }
    return $cells
}

# Paths to inner nodes on the lines of a deck that are not comments
proc bench_paths {deck} {
    set paths {}
    foreach line [split $deck \n] {
        if {![regexp {^\s*\*} $line]} {
            # quoted text and device parameters (@n.xdut.x1.nsg13_hv_nmos[sid]) name no node
            regsub -all {"[^"]*"} $line "" line
            regsub -all {@[\w.]+\[\w+\]} $line "" line
            lappend paths {*}[regexp -all -inline {\m[xX]\w+(?:\.\w+)+} $line]
        }
    }
    return [lsort -unique $paths]
}

# Device parameters that a deck reads, as instance paths with the kit model
proc bench_devices {deck} {
    set devices {}
    foreach {-> path model} [regexp -all -inline {@n\.((?:x\w+\.)+)n(sg13_hv_[np]mos)\[\w+\]} [string tolower $deck]] {
        lappend devices [list [string trimright $path .] $model]
    }
    return [lsort -unique $devices]
}

# Device parameters of a deck that name no device of the netlist's cells
proc missing_devices {deck netlist} {
    set cells [netlist_cells $netlist]
    set top {}
    foreach line [split [string map {"\n+" " "} $deck] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match x* [lindex $words 0]]} {
            set plain [lmap word $words {if {[string first = $word] >= 0} break; set word}]
            dict set top [lindex $words 0] [lindex $plain end]
        }
    }
    set missing {}
    foreach device [bench_devices $deck] {
        lassign $device path model
        set instances $top
        set found ""
        foreach part [split $path .] {
            if {![dict exists $instances $part]} {
                set found ""
                break
            }
            set found [dict get $instances $part]
            set instances [expr {[dict exists $cells $found] ? [lindex [dict get $cells $found] 1] : {}}]
        }
        if {$found ne $model} {
            lappend missing $path
        }
    }
    return $missing
}

# Paths of a deck's lines that name no node of the netlist's cells
proc missing_paths {deck netlist} {
    set cells [netlist_cells $netlist]
    set top {}
    foreach line [split [string map {"\n+" " "} $deck] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match x* [lindex $words 0]]} {
            set plain [lmap word $words {if {[string first = $word] >= 0} break; set word}]
            dict set top [lindex $words 0] [lindex $plain end]
        }
    }
    set missing {}
    foreach path [bench_paths $deck] {
        set parts [split [string tolower $path] .]
        set instances $top
        set nodes {}
        foreach part [lrange $parts 0 end-1] {
            if {![dict exists $instances $part] || ![dict exists $cells [dict get $instances $part]]} {
                set nodes {}
                break
            }
            lassign [dict get $cells [dict get $instances $part]] nodes instances
        }
        if {[lindex $parts end] ni $nodes} {
            lappend missing $path
        }
    }
    return [lsort -unique $missing]
}

test bench-paths {every inner node that a bench names exists in the integrator netlist, the tile's extraction for the noise bench and the tile's step} -body {
    set schematic [ortho::params::read_text [file join $root build netlist integrator.spice] "netlist"]
    set extracted [ortho::params::read_text [file join $root build extracted integrator.spice] "netlist"]
    set result {}
    foreach path [concat [glob [file join $root benches *.sp]] [glob [file join $root benches checks *.sp]]] {
        set deck [ortho::params::read_text $path "bench"]
        set netlist [expr {[file tail $path] in {noise.sp step_tile.sp} ? $extracted : $schematic}]
        lappend result [list [file tail $path] [llength [bench_paths $deck]] [missing_paths $deck $netlist] \
            [llength [bench_devices $deck]] [missing_devices $deck $netlist]]
    }
    lsort -index 0 $result
} -result {{clocked.sp 3 {} 0 {}} {cmrr.sp 3 {} 0 {}} {fullscale.sp 0 {} 0 {}} {hold_point.sp 3 {} 0 {}} {linearity.sp 3 {} 0 {}} {loop.sp 21 {} 0 {}} {noise.sp 26 {} 415 {}} {offset.sp 5 {} 0 {}} {op.sp 4 {} 0 {}} {openloop.sp 5 {} 0 {}} {psrr.sp 3 {} 0 {}} {settling.sp 3 {} 0 {}} {step.sp 0 {} 0 {}} {step_tile.sp 3 {} 0 {}}}

test bench-devices-planted {a renamed finger, a finger of the wrong model and a missing cell are found} -body {
    set netlist ".subckt ota a b\nXP a b fold tail pair\nXN1 a b fold fold sg13_hv_nmos w=1u\n.ends\n.subckt pair g d f s\nXA1 d g s s sg13_hv_pmos w=1u\n.ends\n"
    set deck "XOTA in out ota\nlet a = @n.xota.xn1.nsg13_hv_nmos\[sid\] + @n.xota.xn2.nsg13_hv_nmos\[sid\]\nlet b = @n.xota.xp.xa1.nsg13_hv_nmos\[vth\] + @n.xota.xp.xa1.nsg13_hv_pmos\[sid\] + @n.xamp.xa1.nsg13_hv_pmos\[sid\]\n"
    missing_devices $deck $netlist
} -result {xamp.xa1 xota.xn2 xota.xp.xa1}

test bench-paths-planted {a renamed inner node, an unknown instance and a node in the wrong cell are found} -body {
    set netlist ".subckt ota a b\nXP a b fold tail pair\n.ends\n.subckt pair g d f s\nM1 d g s s nmos w=1u\n.ends\n"
    set deck "XOTA in out ota\n.nodeset v(xota.fold)=1 v(xota.fold_x)=1\nLA n xamp.fold 1T\n* v(xota.comment) is a comment\nRB xota.xp.d 0 1\nRC xota.xp.tail 0 1\n"
    missing_paths $deck $netlist
} -result {xamp.fold xota.fold_x xota.xp.tail}

# FORMS OF make check-integrator
set checks_script [file join $root benches checks run.tcl]

test form-needs-corner {a form of the linearity bench without a corner fails before any run} -body {
    run [info nameofexecutable] $checks_script linearity9
} -result {1 {checks: linearity9 is a form of a bench and needs a corner: linearity9@CORNER}}

test form-unknown-corner {a form at a corner the limits do not hold fails before any run} -body {
    lassign [run [info nameofexecutable] $checks_script warmup@tt_hot] status output
    list $status [string match "checks: no corner tt_hot in *integrator.limits.toml" $output]
} -result {1 1}

test time-unknown-bench {the timing script refuses a bench it does not know before any run} -body {
    run [info nameofexecutable] [file join $root benches checks time.tcl] op nokit
} -result {1 {time: no bench 'nokit' to time; the benches are op, openloop, loop, linearity, settling, settling_20n, noise, cmrr, psrr, offset}}

test time-no-extraction {the timing script fails before any run when no cell has an extracted netlist} -setup {
    # a copy of the script in a tree with the project's lib and limits but no build/extracted
    set tree [file join $scratch time_tree]
    file delete -force $tree
    file mkdir [file join $tree benches checks] [file join $tree signoff]
    file copy [file join $root benches checks time.tcl] [file join $tree benches checks]
    file copy [file join $root signoff integrator.limits.toml] [file join $tree signoff]
    file link -symbolic [file join $tree lib] [file join $root lib]
} -body {
    run [info nameofexecutable] [file join $tree benches checks time.tcl] op
} -result {1 {time: no extracted netlist in build/extracted: run 'signoff extract signoff/integrator.toml input_pair' first}}

# POST SCRIPTS
set saved [array get env SIGNOFF_DIR]

test script-unset {without SIGNOFF_DIR the fit script exits 1} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    run [info nameofexecutable] $fit_script
} -result {1 {linearity_fit: SIGNOFF_DIR is not set}}

test script-not-folder {a SIGNOFF_DIR that is no folder stops the settling script} -setup {
    set env(SIGNOFF_DIR) [file join $root README.md]
} -body {
    run [info nameofexecutable] $settling_script
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result [list 1 "settling_error: SIGNOFF_DIR [file join $root README.md] is not a folder"]

test script-report {on a good file the fit script prints the figures and exits 0} -setup {
    set env(SIGNOFF_DIR) [frame_file script $good]
} -body {
    lassign [run [info nameofexecutable] $fit_script] status output
    list $status [regexp -line {^nonlinearity_pct = 0\.000000$} $output] [regexp -line {^gain_mv_per_pc = 258\.000000$} $output]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result {0 1 1}

test script-fewer {the fit script exits 1 on fewer frames than set} -setup {
    set env(SIGNOFF_DIR) [frame_file script_fewer [frame_text [frames $ci_charges {line -1.0 0.258}] 9]]
} -body {
    lindex [run [info nameofexecutable] $fit_script] 0
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result 1

test script-settling-missing {the settling script exits 1 without its file} -setup {
    file delete -force [file join $scratch settling_none]
    file mkdir [file join $scratch settling_none]
    set env(SIGNOFF_DIR) [file join $scratch settling_none]
} -body {
    lindex [run [info nameofexecutable] $settling_script] 0
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result 1

array set env $saved
cleanupTests
