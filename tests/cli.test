source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::params

set sizer [file join $root bin ortho-sizer]

test cli-help {help names the commands} -body {
    run $sizer help
} -match glob -result {0 {usage: ortho-sizer COMMAND*layout input_pair*}}

test cli-unknown-command {an unknown command fails with a hint} -body {
    run $sizer draw
} -result {1 {ortho-sizer: unknown command 'draw'; try 'ortho-sizer help'}}

test cli-unknown-cell {a cell without a generator fails} -body {
    run $sizer layout nocell
} -result {1 {ortho-sizer: no layout generator for cell 'nocell' (known: input_pair, ota, cf_array, int_switches, sc_cmfb, integrator)}}

test cli-tile-without-cells {the tile refuses to draw without the drawn cells, and leaves no GDS} -body {
    set build [file join $scratch empty_build]
    file delete -force $build
    list {*}[run $sizer layout integrator --build $build] [file exists [file join $build gds integrator.gds]]
} -match glob -result {1 {ortho-sizer: the tile needs the drawn ota in */empty_build/layout (ortho-sizer layout ota)} 0}

# A stray Metal4 box far outside the tile marks the stale tile
test cli-tile-over-stale {a tile drawn again keeps nothing of the last one} -body {
    set build [file join $scratch stale_tile]
    file delete -force $build
    file mkdir [file join $build layout]
    foreach path [glob -directory [file join $root build layout] *.mag] {
        if {[file tail $path] ne "integrator.mag"} {
            file copy $path [file join $build layout]
        }
    }
    write_case [file join stale_tile layout integrator.mag] \
        "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n<< metal4 >>\nrect 60000 60000 60200 60200\n<< end >>\n"
    lassign [run $sizer layout integrator --sizing [file join $root build integrator sizing.tcl] --build $build] status output
    set channel [open [file join $build layout integrator.mag] r]
    set text [read $channel]
    close $channel
    list $status [string match "*rect 60000 60000 60200 60200*" $text]
} -result {0 0}

test cli-unknown-option {an unknown option fails} -body {
    run $sizer layout input_pair --colour red
} -result {1 {ortho-sizer: unknown option '--colour'}}

test cli-bad-params-keep-views {bad parameters fail and leave the last views in place} -body {
    set build [file join $scratch keep]
    lassign [run $sizer layout input_pair --build $build] status
    set gds [file join $build gds input_pair.gds]
    set before [file mtime $gds][file size $gds]
    set bad [write_case bad.params "device sg13_hv_pmos\nw 2.0\nl 1.0\nfingers 6\n"]
    after 1100
    lassign [run $sizer layout input_pair --build $build --params $bad] status output
    list $status $output [expr {"[file mtime $gds][file size $gds]" eq $before}]
} -match glob -result {1 {ortho-sizer: fingers 6 per side is not a multiple of 4*} 1}

test cli-width-not-drawn {a finger width the generator does not draw fails before Magic runs} -body {
    set bad [write_case width.params "device sg13_hv_pmos\nw 3.0\nl 1.0\nfingers 8\n"]
    run $sizer layout input_pair --build [file join $scratch width] --params $bad
} -match glob -result {1 {ortho-sizer: */width.params: finger width 3.0 um is not one the generator draws (2.0, 4.0 um)}}

test cli-ota-missing-sizing {the OTA without its sizing file fails} -body {
    run $sizer layout ota --sizing [file join $scratch nosizing.tcl] --build [file join $scratch ota_none]
} -match glob -result {1 {ortho-sizer: sizing file */nosizing.tcl does not exist}}

test cli-ota-garbled-sizing {a garbled sizing file fails} -body {
    set bad [write_case garbled_sizing.tcl "set roles \{pair\n"]
    run $sizer layout ota --sizing $bad --build [file join $scratch ota_garbled]
} -match glob -result {1 {ortho-sizer: sizing file */garbled_sizing.tcl: *}}

# THE CELLS AROUND THE OTA
# Each refusal comes before Magic starts, so no GDS is written
foreach cell {cf_array int_switches sc_cmfb} {
    test cli-$cell-missing-sizing "$cell without its sizing file fails" -body {
        run $sizer layout $cell --sizing [file join $scratch nosizing.tcl] --build [file join $scratch ${cell}_none]
    } -match glob -result {1 {ortho-sizer: sizing file */nosizing.tcl does not exist}}
}

test cli-parts-missing {a sizing without the parts around the OTA fails and writes no layout} -body {
    set sizing [ortho::params::read_text [file join $root build integrator sizing.tcl] sizing]
    set bare [write_case bare_sizing.tcl [regsub -line {^set parts .*$} $sizing ""]]
    set build [file join $scratch cf_bare]
    file delete -force $build
    list {*}[run $sizer layout cf_array --sizing $bare --build $build] [file exists [file join $build gds cf_array.gds]]
} -match glob -result {1 {ortho-sizer: the sizing has no parts around the OTA*} 0}

test cli-cf-odd-units {a sizing whose Cf has an odd unit count fails before Magic runs} -body {
    set sizing [ortho::params::read_text [file join $root build integrator sizing.tcl] sizing]
    set sizing [string map {"units 8 rows 4 columns 4" "units 9 rows 2 columns 9"} $sizing]
    run $sizer layout cf_array --sizing [write_case odd_sizing.tcl $sizing] --build [file join $scratch cf_odd]
} -match glob -result {1 {ortho-sizer: 9 units a capacitor is odd*}}

# EXTRACTED CELLS
# The netlist folder is left empty so that a compare which passed the check
# would stop at its first deck instead of running the benches.
proc compare_extracted {name folder} {
    set runs [file join $::scratch compare_$name]
    file delete -force $runs
    lassign [run $::sizer compare integrator --sizing [file join $::root build integrator sizing.tcl] \
        --netlist [file join $::scratch compare_no_netlist] --runs $runs --jobs 1 --extracted $folder] status output
    list $status $output [file exists $runs]
}

test cli-compare-extracted-empty {compare with an empty folder of extracted cells fails and writes nothing} -body {
    set folder [file join $scratch extracted_empty]
    file delete -force $folder
    file mkdir $folder
    list {*}[compare_extracted empty $folder] [glob -nocomplain -directory $folder *]
} -result [list 1 "ortho-sizer: no extracted netlist in [file join $scratch extracted_empty] (signoff extract writes them)" 0 {}]

test cli-compare-extracted-missing {compare with a folder of extracted cells that does not exist fails and writes nothing} -body {
    set folder [file join $scratch extracted_none]
    file delete -force $folder
    list {*}[compare_extracted missing $folder] [file exists $folder]
} -result [list 1 "ortho-sizer: no extracted netlist in [file join $scratch extracted_none] (signoff extract writes them)" 0 0]

test cli-compare-extracted-other {a folder that holds no .spice file, only a partial one, fails the same way} -body {
    set folder [file join $scratch extracted_partial]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder ota.spice.part] w]
    compare_extracted partial $folder
} -result [list 1 "ortho-sizer: no extracted netlist in [file join $scratch extracted_partial] (signoff extract writes them)" 0]

# NOISE BENCH
test cli-bench-cycles-trnoise {the noise bench with trnoise cycles differs from the sign-off deck in its cycles' sources} -body {
    set out [file join $scratch noise_trnoise.sp]
    lassign [run $sizer bench noise --cycles trnoise --out $out] status
    set channel [open $out]
    set text [read $channel]
    close $channel
    list $status [regexp -all -line {^VNU\d+ nu\d+ 0 dc 0 trnoise\(\{sqrt\(0.5/cycle_step\)\}} $text] \
        [regexp -all -line {trrandom\(} $text]
} -result {0 56 0}

test cli-bench-cycles-unknown {an unknown kind of cycle source fails and writes no deck} -body {
    set out [file join $scratch noise_unknown.sp]
    file delete -force $out
    list {*}[run $sizer bench noise --cycles pink --out $out] [file exists $out]
} -result {1 {ortho-sizer: cycle sources 'pink' are neither trrandom nor trnoise} 0}

cleanupTests
