set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require ortho::runs
package require ortho::compare
package require ortho::limits
package require ortho::params
package require ortho::noise
package require ortho::sizer
package require ortho::cf_layout
package require ortho::tile_figures

if {[catch {ortho::runs::options $argv [list --out [file join $root doc tile_figures.md]] benches/checks/figures.tcl} opts]} {
    puts stderr "figures: $opts"
    exit 2
}
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 1}]
set tclsh [info nameofexecutable]

if {[catch {
    cd $root
    set config signoff/integrator.toml
    set limits signoff/integrator.limits.toml
    set corners [ortho::limits::corners $limits]
    set tt [lindex $corners [lsearch -exact [lmap corner $corners {dict get $corner name}] tt]]
    if {$tt eq ""} {
        error "no corner tt in $limits"
    }

    # LINEARITY IN SIGNOFF
    puts "figures: signoff sim $config linearity --corner tt --samples 0"
    if {[catch {exec $signoff sim $config linearity --corner tt --samples 0 2>@1} output]} {
        error "signoff sim failed: $output"
    }
    puts $output
    set spec [file join $root build signoff integrator.sim.linearity spec]
    set signoff_run [file join $spec linearity tt]
    set rows [dict merge [ortho::limits::rows $limits] [ortho::limits::rows $config]]
    set signoff_figures [ortho::tile_figures::signoff_values [file join $spec values.csv] $rows tt]

    # PLAIN RUN OF THE SAME DECK
    # The deck includes cells.spice from its own folder, so both files move together.
    set plain [file join $root build checks tile_figures linearity]
    ortho::runs::prepare $plain [ortho::params::read_text [file join $signoff_run run.sp] "signoff's linearity deck"]
    set cells [file join $signoff_run cells.spice]
    if {![file exists $cells]} {
        error "signoff's run folder $signoff_run holds no cells.spice"
    }
    file copy -force $cells $plain
    ortho::runs::run_or_fail [list $plain] 1 "plain linearity run"
    set env(SIGNOFF_DIR) $plain
    if {[catch {exec $tclsh benches/linearity_fit.tcl > [file join $plain post.log] 2>@1} message]} {
        error "the post script failed on the plain run: $message"
    }
    set plain_figures [ortho::runs::figures $plain post.log]
    set linearity [ortho::tile_figures::linearity_rows $signoff_figures $plain_figures]
    set farthest [ortho::tile_figures::farthest $linearity]
    set linearity_pass [dict get $farthest pass]

    # RESET NOISE ON THE TILE
    puts "figures: benches/checks/run.tcl ktc_tile@tt"
    set env(JOBS) $jobs
    if {[catch {exec $tclsh benches/checks/run.tcl ktc_tile@tt 2>@1} output]} {
        error "ktc_tile@tt failed: $output"
    }
    puts $output
    set noise [dict create]
    foreach line [ortho::noise::report [file join $root build runs checks ktc_tile_tt]] {
        regexp {^(\w+) = (\S+)$} $line -> key value
        dict set noise $key $value
    }
    set measured [expr {[dict get $noise hold_noise_mv] * 1e-3}]

    # DRAWN CF AND HAND FIGURE
    set netlist [file join $root build extracted integrator.spice]
    set text [ortho::params::read_text $netlist "extracted tile"]
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [ortho::tile_figures::kit_cmim [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models] [dict get $tt cap]]
    set drawn [ortho::tile_figures::drawn_cf [ortho::tile_figures::cmim_devices $text] [dict get $kit area] [dict get $kit edge]]
    set wiring [dict create]
    dict for {side nets} $ortho::tile_figures::cf_nets {
        dict set wiring $side [ortho::tile_figures::wiring_between $text {*}$nets]
    }
    set wiring_share [expr {100.0 * max([dict get $wiring a] / [dict get $drawn a cf], [dict get $wiring b] / [dict get $drawn b cf])}]
    set sizing [ortho::sizer::read_sizing [file join $root build integrator sizing.tcl]]
    set unit [dict get $sizing parts cf]
    set sized [expr {[dict get $unit units] * [ortho::cf_layout::unit_cap [dict get $unit side]]}]
    set predicted [dict get $sizing predicted tt]
    set shares [ortho::tile_figures::shares $predicted]
    set kelvin [expr {[dict get $tt temp] + 273.15}]
    set hand [ortho::tile_figures::reset_ktc $drawn $shares $kelvin]
    set ideal [ortho::tile_figures::reset_ktc $drawn {a 1.0 b 1.0} $kelvin]
    set verdict [ortho::tile_figures::against_hand $measured $hand]
    set noise_pass [dict get $verdict pass]

    # NOTE
    set linearity_table [list "| figure | signoff | plain ngspice | difference | last place | verdict |" "|---|---|---|---|---|---|"]
    foreach row $linearity {
        lappend linearity_table [format "| %s | %s | %s | %.3g | %.0e | %s |" [dict get $row figure] [dict get $row signoff] \
            [dict get $row plain] [dict get $row difference] [dict get $row unit] \
            [expr {[dict get $row pass] ? "agrees" : "DIFFERS by [dict get $row units] units"}]]
    }
    set ron [dict get $predicted ron]
    set noise_table [list "| quantity | value |" "|---|---|" \
        [format "| pre-charge switch of Cf a (preset_high) | %.1f Ω, share %.4f |" [dict get $ron preset_high] [dict get $shares a]] \
        [format "| pre-charge switch of Cf b (preset_low) | %.1f Ω, share %.4f |" [dict get $ron preset_low] [dict get $shares b]] \
        [format "| 1/gm1 | %.1f Ω |" [expr {1.0 / [dict get $predicted gm1]}]] \
        [format "| temperature | %.2f K |" $kelvin] \
        [format "| hand figure | %.2f µV |" [expr {$hand * 1e6}]] \
        [format "| far plate held ideally | %.2f µV |" [expr {$ideal * 1e6}]] \
        [format "| ktc_tile@tt, %d cycles | %.2f µV |" [dict get $noise cycles] [expr {$measured * 1e6}]] \
        [format "| run against hand | %.3f |" [dict get $verdict ratio]]]

    if {[dict get $farthest units] == 0} {
        set summary "Both runs print every figure alike."
    } elseif {$linearity_pass} {
        set summary "Every figure agrees. The farthest, [dict get $farthest figure], is one unit of its last place apart."
    } else {
        set summary "The runs DISAGREE. The farthest figure, [dict get $farthest figure], is [dict get $farthest units] units of its last place apart."
    }
    set noise_verdict [expr {$noise_pass
        ? "The run lies within the 20 % of the hand figure."
        : "The run lies OUTSIDE the 20 % of the hand figure."}]

    set cf_table [list "| Cf | plates | cap_cmim units | MIM area (µm²) | perimeter (µm) | drawn Cf (pF) | wiring between the plates (fF) |" \
        "|---|---|---|---|---|---|---|"]
    dict for {side nets} $ortho::tile_figures::cf_nets {
        set cf [dict get $drawn $side]
        lappend cf_table [format "| %s | %s | %d | %.1f | %.2f | %.4f | %.1f |" $side [join $nets ", "] [dict get $cf units] \
            [dict get $cf area_um2] [dict get $cf perimeter_um] [expr {[dict get $cf cf] * 1e12}] \
            [expr {[dict get $wiring $side] * 1e15}]]
    }
    set note "# Linearity and reset noise of the extracted tile

Signoff simulates every bench but the loop bench on the extraction of the integrator tile, with the wiring's
capacitance only. We check two of those simulations at tt. The runs below were made
[ortho::compare::run_note $root]. This note is written by `benches/checks/figures.tcl` (`make tile-figures`)
and is not edited by hand.

## Linearity against a plain run

`signoff sim signoff/integrator.toml linearity --corner tt --samples 0` ran the linearity bench on the
extracted tile. The deck and cells that signoff wrote for that run were copied to a folder of their own and run
by `ngspice -b` with one thread and the PDK's `.spiceinit`, and the bench's post script read that run. The
signoff figures are those of its table of values, which drops trailing zeros, so the places of the finer print
count. Both runs take the same deck, netlist, models and seed, so they must agree to within one unit in that
last place, which allows a rounding of the last digit. A factor of 2 or a swapped sign fails by far.

[join $linearity_table \n]

$summary

## Reset kT/C on the drawn Cf

`ktc_tile@tt` of `benches/checks/run.tcl` runs the committed noise bench, written from the tile's extraction,
on that extraction with the sources of the pre-charge switches alone, 60 cycles. The extracted devices carry no
schematic names, so the switches are found by their channels, from each virtual ground to its pre-charge level.

Cf is taken from the cap_cmim devices of the extraction with the PDK's ngspice capacitor models at the tt cap
corner: [format %.3g [expr {[dict get $kit area] * 1e15}]] fF/µm² (cap_carea of library cap_[dict get $tt cap]) and [format %.3g [expr {[dict get $kit edge] * 1e18}]] aF/µm of perimeter (CJSW of the cmim_core
model). The [dict get $drawn shorted] dummy strips have both plates on one output and are left out. The sizer's Cf, from
its own unit capacitance, is [format %.4f [expr {$sized * 1e12}]] pF. The wiring between each Cf's plates is not
counted, and it would add [format %.2f $wiring_share] % at most.

[join $cf_table \n]

The hand figure is that of the section Hand checks of *Noise, CMRR, PSRR and offset*. Each pre-charge switch of
resistance R leaves R/(R + 1/gm1) of kT/Cf across its Cf, since the far plate sits on the OTA output, and both
sides add in power. R and gm1 are the sizer's at tt. We hold the run within 20 % of the hand figure, as the
schematic's check does, because 60 cycles know their rms to about 9 % (1 sigma) and a factor of 2 in power moves
it by 41 % up or 29 % down. On the schematic the same check gave 0.88 of its hand figure.

[join $noise_table \n]

$noise_verdict
"
    set channel [open [dict get $opts --out] w]
    puts -nonewline $channel $note
    close $channel
    puts $note
    puts "figures: wrote [dict get $opts --out]"
    if {!$linearity_pass || !$noise_pass} {
        exit 1
    }
} message]} {
    puts stderr "figures: $message"
    exit 2
}
