source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::sizer
package require ortho::sweep

set sizer [file join $root bin ortho-sizer]
set limits_file [file join $root signoff integrator.limits.toml]
set tables [file join $root build tables]
set ortho::sizer::tables_folder $tables
set limits [ortho::sizer::read_limits $limits_file]
set built [file exists [file join $tables sg13_hv_pmos_ff_cold.tab]]
testConstraint tables $built

proc at_gain {limits value} {
    dict set limits bounds dc_gain min $value
    return $limits
}

proc gain_of {result} {
    return [ortho::sweep::figure_of [dict get $result rows] dc_gain min]
}

# SEARCH MISSES
# Made-up points: the winner of 70 passes at 68 with less area than 68's own answer
set made_up [list \
    [dict create limit 66.0 area 900.0 fits {}] \
    [dict create limit 68.0 area 1200.0 fits {66.0}] \
    [dict create limit 70.0 area 1000.0 fits {66.0 68.0}] \
    [dict create limit 72.0 area "" fits {}]]

test miss-forward {a looser point larger than a winner that passes there is a miss} -body {
    ortho::sweep::search_misses $made_up min
} -result 68.0

test miss-backward {the same points in the other order give the same miss} -body {
    ortho::sweep::search_misses [lreverse $made_up] min
} -result 68.0

test miss-unmet {an unmet looser point where a tighter winner passes is a miss} -body {
    set points [list [dict create limit 66.0 area "" fits {}] [dict create limit 68.0 area 1000.0 fits {66.0}]]
    list [ortho::sweep::search_misses $points min] [ortho::sweep::search_misses [lreverse $points] min]
} -result {66.0 66.0}

test miss-ceiling {for a ceiling the looser point is the higher one, in both orders} -body {
    set points [list [dict create limit 0.5 area 1000.0 fits {1.0}] [dict create limit 1.0 area 1000.001 fits {}]]
    list [ortho::sweep::search_misses $points max] [ortho::sweep::search_misses [lreverse $points] max]
} -result {1.0 1.0}

test miss-equal {an answer equal to the winner is no miss} -body {
    set points [list [dict create limit 66.0 area 1000.0 fits {}] [dict create limit 68.0 area 1000.0 fits {66.0}]]
    ortho::sweep::search_misses $points min
} -result {}

test miss-tighter {a winner that passes at a tighter point counts for nothing there} -body {
    set points [list [dict create limit 66.0 area 500.0 fits {68.0}] [dict create limit 68.0 area 1000.0 fits {}]]
    ortho::sweep::search_misses $points min
} -result {}

test miss-garbled {a point without its area, or with a word for it, fails} -body {
    list [catch {ortho::sweep::search_misses [list [dict create limit 66.0 fits {}]] min} one] $one \
        [catch {ortho::sweep::search_misses [list [dict create limit 66.0 area big fits {}]] min} two] $two
} -result {1 {sweep point without area: limit 66.0 fits {}} 1 {sweep point at 66.0: area 'big' is not a number}}

# RANGE AND ROW
test range-points {three limits from 66 to 70} -body {
    ortho::sweep::limits_of 66 70 3
} -result {66.0 68.0 70.0}

test range-garbled {a limit or step count that is no number fails} -body {
    list [catch {ortho::sweep::limits_of 66x 70 3} one] $one [catch {ortho::sweep::limits_of 66 70 three} two] $two
} -result {1 {--from '66x' is not a number} 1 {--steps 'three' is not a whole number}}

test range-steps {one step is too few, two are enough} -body {
    list [catch {ortho::sweep::limits_of 66 70 1} message] $message [ortho::sweep::limits_of 66 70 2]
} -result {1 {--steps 1: a sweep needs at least 2 steps} {66.0 70.0}}

test row-not-held {a row the limits do not hold fails} -body {
    ortho::sweep::sense_of dc_gain_typo $limits_file $limits
} -returnCodes error -match glob -result {the limits file */integrator.limits.toml holds no row 'dc_gain_typo'}

test row-not-predicted {a row the limits hold but the sizer does not predict fails} -body {
    ortho::sweep::sense_of cmrr $limits_file $limits
} -returnCodes error -match glob -result {the sizer does not predict row 'cmrr'*}

test row-senses {a floor sweeps its min, a ceiling its max} -body {
    list [ortho::sweep::sense_of dc_gain $limits_file $limits] [ortho::sweep::sense_of area $limits_file $limits]
} -result {min max}

# COMMAND
test cli-sweep-garbled {a garbled range exits 1 with a message} -body {
    run $sizer sweep integrator --row dc_gain --from 66 --to 7O --steps 3
} -result {1 {ortho-sizer: --to '7O' is not a number}}

test cli-sweep-steps {steps below 2 exit 1} -body {
    run $sizer sweep integrator --row dc_gain --from 66 --to 70 --steps 1
} -result {1 {ortho-sizer: --steps 1: a sweep needs at least 2 steps}}

test cli-sweep-row {a row the limits do not hold exits 1} -body {
    run $sizer sweep integrator --row gain --from 66 --to 70 --steps 3
} -match glob -result {1 {ortho-sizer: the limits file * holds no row 'gain'}}

test cli-sweep-limits {a missing limits file exits 1} -body {
    run $sizer sweep integrator --row dc_gain --from 66 --to 70 --steps 3 --limits [file join $scratch nolimits.toml]
} -match glob -result {1 {ortho-sizer: limits file */nolimits.toml does not exist}}

# SEARCH AGAIN
# spec_research.tcl leaves one option in most roles and thins the NMOS cascodes
# to the least and the largest area; the answer needs a cascode between them.
set research [ortho::sizer::read_spec [file join $cases spec_research.tcl]]

test research-thinned {with cascn thinned no design meets 68 dB, and cascn is named} -constraints tables -body {
    set once [ortho::sizer::size_once $research [at_gain $limits 68] "" {}]
    list [dict exists $once binding] [dict get $once role] [lsearch -index 0 [dict get $once binding] dc_gain] \
        [expr {"cascn" in [dict get $once thinned]}]
} -result {1 cascn 0 1}

test research-found {searched again with cascn unthinned, a design meets 68 dB} -constraints tables -body {
    set found [ortho::sizer::attempt $research [at_gain $limits 68]]
    list [dict exists $found binding] [dict get $found unthinned] [expr {[gain_of $found] >= 68.0}] \
        [ortho::sizer::meets [dict get $found rows]]
} -result {0 cascn 1 1}

test research-message {size's error names the rows, the search again, the role and the bound} -constraints tables -body {
    catch {ortho::sizer::size $research [at_gain $limits 90]} message
    regexp {^no candidate meets the specification; the rows that bind: dc_gain \(best [^)]* needed\).*; searched again with cascn unthinned; role \w+, bound: [a-z0-9. ]+$} $message
} -result 1

# REACH
# The research case's best gain after its bias is drawn, found by climbing from
# 68 dB, then a limit 0.01 dB past it and one 0.01 dB inside it
if {$built} {
    set margin [dict get $research margins dc_gain]
    set reach [gain_of [ortho::sizer::attempt $research [at_gain $limits 68]]]
    while {1} {
        set past [ortho::sizer::attempt $research [at_gain $limits [expr {$reach - $margin + 0.01}]]]
        if {[dict exists $past binding]} break
        set reach [gain_of $past]
    }
}

test reach-past {a limit just past the reach names dc_gain, a role and its bound} -constraints tables -body {
    list [lsearch -index 0 [dict get $past binding] dc_gain] \
        [expr {[dict get $past role] in {pair sink cascn cascp source}}] \
        [expr {[dict get $past bound] in {{the longest L of the grid} {headroom at 3.0 V} {the area row} {the options thinning keeps}}}]
} -result {0 1 1}

test reach-inside {a limit just inside the reach is met} -constraints tables -body {
    set inside [ortho::sizer::attempt $research [at_gain $limits [expr {$reach - $margin - 0.01}]]]
    expr {[dict exists $inside binding] ? [dict get $inside message] : "met"}
} -result met

# SWEEP ON THE TABLES
set reduced [ortho::sizer::read_spec [file join $cases spec_sweep.tcl]]

test sweep-monotone {the block area never falls as the dc_gain limit tightens} -constraints tables -body {
    set points [ortho::sweep::run $reduced $limits dc_gain min {68.0 69.0 70.0} ""]
    set met [lmap point $points {dict get $point met}]
    set areas [lmap point $points {dict get $point area}]
    set rising 1
    foreach a [lrange $areas 0 end-1] b [lrange $areas 1 end] {
        if {$b < $a} {
            set rising 0
        }
    }
    list $met $rising [lmap point $points {dict get $point miss}]
} -result {{1 1 1} 1 {0 0 0}}

test sweep-table {the table holds a line a point, unmet ones with dashes} -constraints tables -body {
    set points [ortho::sweep::run $reduced $limits dc_gain min {70.0 90.0} ""]
    set lines [split [string trim [ortho::sweep::table $points dc_gain min]] \n]
    list [llength $lines] [lindex $lines 1] [lrange [lindex $lines end] 0 1] [lindex [lindex $lines end] 5]
} -result {5 {# row dc_gain min dB} {90 -} 0}

cleanupTests
