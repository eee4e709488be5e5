source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require ortho::xschem
package require ortho::pair
package require ortho::params

set work [file join $scratch xschem]
file delete -force $work
file mkdir $work

# CELLS
set inverter {
    cell inverter
    ports {{in in} {out out} {vdd inout} {vss inout}}
    instances {
        {kind mos name XMN model sg13_hv_nmos d out g in s vss b vss w 1 l 0.45 ng 1}
        {kind mos name XMP model sg13_hv_pmos d out g in s vdd b vdd w 2 l 0.4 ng 2}
    }
}

# Four input pairs, a kit device and a MIM capacitor around them
set stage {
    cell stage
    ports {{in_p in} {in_n in} {out_p out} {out_n out} {vdd inout} {vss inout}}
    instances {
        {kind cell name XP1 cell input_pair pins {ga in_p gb in_n da out_p db out_n s tail b vdd}}
        {kind cell name XP2 cell input_pair pins {ga in_p gb in_n da out_p db out_n s tail b vdd}}
        {kind cell name XP3 cell input_pair pins {ga in_p gb in_n da out_p db out_n s tail b vdd}}
        {kind cell name XP4 cell input_pair pins {ga in_p gb in_n da out_p db out_n s tail b vdd}}
        {kind mos name XMT model sg13_hv_pmos d tail g vss s vdd b vdd w 4 l 1 ng 1}
        {kind cap name XC1 model cap_cmim plus out_p minus out_n w 10 l 10}
        {kind mos name XMN model sg13_hv_nmos d out_p g out_p s vss b vss w 1 l 1 ng 1}
        {kind mos name XMM model sg13_hv_nmos d out_n g out_p s vss b vss w 1 l 1 ng 1}
    }
}

proc read_all {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc pair_params {name} {
    return [ortho::params::read_input_pair [file join $::cases $name]]
}

# Device lines and the .subckt line, sizes in metres, sorted
proc devices {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt } $line]} {
            lappend result $line
        }
        if {![regexp {^X} $line]} continue
        set fields {}
        foreach word $line {
            if {[regexp {^(\w+)=([-+0-9.eE]+)(u?)$} $word -> key number unit]} {
                set scale [expr {$unit eq "u" ? 1e-6 : 1}]
                lappend fields $key=[format %.6g [expr {$number * $scale}]]
            } else {
                lappend fields $word
            }
        }
        lappend result $fields
    }
    return [lsort $result]
}

# An xschem stand-in on PATH that runs a shell script
proc with_fake_xschem {script body} {
    global env work
    set folder [file join $work fake]
    file mkdir $folder
    set path [file join $folder xschem]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    set saved $env(PATH)
    set env(PATH) $folder:$saved
    try {
        uplevel 1 $body
    } finally {
        set env(PATH) $saved
    }
}

# KIT SYMBOLS
test xschem-kit-pins {pin order and end points agree with the kit's symbols} -body {
    set mismatches {}
    dict for {model entry} $ortho::xschem::kit_symbols {
        lassign $entry symbol table
        set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem $symbol]
        set found {}
        foreach line [split [read_all $path] \n] {
            if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line -> x1 y1 x2 y2 name]} {
                lappend found $name [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
            }
        }
        set expected {}
        foreach {pin key x y} $table {
            lappend expected $pin [expr {double($x)}] [expr {double($y)}]
        }
        if {$found ne $expected} {
            lappend mismatches "$model: kit $found, ours $expected"
        }
    }
    set mismatches
} -result {}

# SCHEMATIC
test xschem-sch-mos {one kit instance per device with its sizes and m=1} -body {
    set text [ortho::xschem::schematic $inverter]
    regexp -all -inline -line {^C \{sg13g2_pr/\S+\} \S+ \S+ 0 0 (.*)$} $text
} -result {{C {sg13g2_pr/sg13_hv_nmos.sym} 80 40 0 0 {name=XMN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=""}} {{name=XMN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=""}} {C {sg13g2_pr/sg13_hv_pmos.sym} 320 40 0 0 {name=XMP w=2u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=""}} {{name=XMP w=2u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=""}}}

test xschem-sch-labels {every pin has a label at its end point and every port a pin} -body {
    set text [ortho::xschem::schematic $inverter]
    set labels {}
    foreach {-> x y net} [regexp -all -inline -line {^C \{devices/lab_pin.sym\} (\S+) (\S+) .* lab=(\S+)\}$} $text] {
        lappend labels $x,$y=$net
    }
    set ports [regexp -all -inline -line {^C \{devices/i?o?pin.sym\} .* lab=(\S+)\}$} $text]
    list $labels [lmap {line port} $ports {set port}]
} -result {{100,10=out 60,40=in 100,70=vss 100,40=vss 340,70=out 300,40=in 340,10=vdd 340,40=vdd} {in out vdd vss}}

test xschem-sch-cell {a cell used four times is four instances, none with m=} -body {
    set text [ortho::xschem::schematic $stage {input_pair {ga gb da db s b}}]
    set lines [regexp -all -inline -line {^C \{input_pair.sym\}.*$} $text]
    list [llength $lines] [llength [lsearch -all -regexp $lines {\mm=}]] [lindex $lines 0]
} -result {4 0 {C {input_pair.sym} 140 40 0 0 {name=XP1}}}

test xschem-sch-grid {no two instances share a grid place} -body {
    set text [ortho::xschem::schematic $stage {input_pair {ga gb da db s b}}]
    set places {}
    foreach {-> x y} [regexp -all -inline -line {^C \{(?!devices/)\S+\} (\S+) (\S+) } $text] {
        lappend places $x,$y
    }
    list [llength $places] [llength [lsort -unique $places]]
} -result {8 8}

# SYMBOL
test xschem-sym {the symbol is a subcircuit whose pins are the ports in order} -body {
    set text [ortho::xschem::symbol $inverter]
    set pins {}
    foreach {-> name direction} [regexp -all -inline -line {^B 5 .* \{name=(\S+) dir=(\S+)\}$} $text] {
        lappend pins $name $direction
    }
    list $pins [regexp -inline {K \{[^\}]*\}} $text] [regexp {\mm=} $text]
} -result {{in in out out vdd inout vss inout} {{K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}}} 0}

# WRITING
test xschem-write-same {equal input gives byte-identical files, with the generator in the header} -body {
    set desc [ortho::pair::cell [pair_params input_pair_nmos.params]]
    set result {}
    foreach folder {a b} {
        ortho::xschem::write $desc [file join $work $folder] "ortho-sizer test"
    }
    foreach name {input_pair.sch input_pair.sym} {
        lappend result [expr {[read_all [file join $work a $name]] eq [read_all [file join $work b $name]]}]
    }
    lappend result [regexp {^v \{xschem version=\S+ file_version=\S+\n\* generated by ortho-sizer test\n\}\n} \
        [read_all [file join $work a input_pair.sym]]]
} -result {1 1 1}

test xschem-write-order {a cell's symbol must be written before a cell that uses it} -body {
    ortho::xschem::write $stage [file join $work order]
} -returnCodes error -match glob -result {cell stage: the symbol */order/input_pair.sym of instance XP1 is missing (write input_pair first)}

# GARBLED DESCRIPTIONS
test xschem-bad-kind {an unknown kind is refused} -body {
    ortho::xschem::schematic {cell c ports {{a in}} instances {{kind res name XR1 plus a minus a}}}
} -returnCodes error -result {cell c: unknown kind 'res' (known: mos, cap, cell)}

test xschem-bad-key {a missing key is refused} -body {
    ortho::xschem::schematic {cell c ports {{a in}} instances {{kind mos name XM1 model sg13_hv_nmos d a g a s a b a l 1 ng 1}}}
} -returnCodes error -result {cell c: instance XM1 has no 'w'}

test xschem-bad-extra-key {an unknown key, such as a multiplier, is refused} -body {
    ortho::xschem::schematic {cell c ports {{a in}} instances {{kind mos name XM1 model sg13_hv_nmos d a g a s a b a w 1 l 1 ng 1 m 2}}}
} -returnCodes error -match glob -result {cell c: instance XM1 has an unknown key 'm' *}

test xschem-bad-pin {a pin of a cell left unconnected is refused} -body {
    ortho::xschem::schematic {cell c ports {{a in}} instances {{kind cell name XP cell input_pair pins {ga a gb a da a db a s a}}}} \
        {input_pair {ga gb da db s b}}
} -returnCodes error -result {cell c: instance XP leaves pin b of input_pair unconnected}

test xschem-bad-unknown-cell {a cell whose ports are not known is refused} -body {
    ortho::xschem::schematic {cell c ports {{a in}} instances {{kind cell name XP cell input_pair pins {ga a}}}}
} -returnCodes error -result {cell c: instance XP of input_pair: the ports of input_pair are not known}

test xschem-bad-model {a model outside the 3.3 V devices is refused} -body {
    ortho::xschem::schematic {cell c ports {{a in}} instances {{kind mos name XM1 model nokit_nmos d a g a s a b a w 1 l 1 ng 1}}}
} -returnCodes error -result {cell c: instance XM1: model 'nokit_nmos' is not one of sg13_hv_nmos, sg13_hv_pmos}

test xschem-bad-name {an instance name without X is refused} -body {
    ortho::xschem::schematic {cell c ports {{a in}} instances {{kind cap name C1 model cap_cmim plus a minus a w 5 l 5}}}
} -returnCodes error -result {cell c: instance C1: the name must begin with X, because every kit device is a subcircuit in the models}

test xschem-bad-direction {a port direction other than in, out and inout is refused} -body {
    ortho::xschem::symbol {cell c ports {{a input}} instances {{kind cap name XC1 model cap_cmim plus a minus a w 5 l 5}}}
} -returnCodes error -result {cell c: port a has direction 'input', not in, out or inout}

# NETLISTING
test xschem-netlist-inverter {two devices, ports in the order of the description} -body {
    ortho::xschem::write $inverter [file join $work inverter]
    set out [file join $work inverter.spice]
    set kit_before [expr {[info exists env(PDK)] ? $env(PDK) : "unset"}]
    ortho::xschem::netlist [file join $work inverter inverter.sch] $out
    set kit_after [expr {[info exists env(PDK)] ? $env(PDK) : "unset"}]
    set text [read_all $out]
    list [regexp -all -inline -line {^(?:\.subckt|\.ends|X).*$} $text] [expr {$kit_before eq $kit_after}]
} -result {{{.subckt inverter in out vdd vss} {XMN out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1} {XMP out in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=2 m=1} .ends} 1}

# The device lines a description asks for, written out here for the comparison
proc described {desc} {
    set lines [list ".subckt [dict get $desc cell] [lmap port [dict get $desc ports] {lindex $port 0}]"]
    foreach instance [dict get $desc instances] {
        dict with instance {
            lappend lines "$name $d $g $s $b $model w=${w}u l=${l}u ng=$ng m=1"
        }
    }
    return [join $lines \n]
}

test xschem-netlist-pair {the input pair from xschem has the devices of its description} -body {
    set result {}
    foreach name {input_pair.params input_pair_nmos.params} {
        set params [pair_params $name]
        set folder [file join $work pair_[file rootname $name]]
        ortho::xschem::write [ortho::pair::cell $params] $folder
        set out [file join $folder input_pair.spice]
        ortho::xschem::netlist [file join $folder input_pair.sch] $out
        set ours [devices [read_all $out]]
        set emitted [devices [described [ortho::pair::cell $params]]]
        lappend result [llength $ours] [expr {$ours eq $emitted}]
    }
    set result
} -result {21 1 13 1}

test xschem-netlist-hierarchy {a cell's netlist holds the subcircuits it uses} -body {
    set folder [file join $work stage]
    ortho::xschem::write [ortho::pair::cell [pair_params input_pair_nmos.params]] $folder
    ortho::xschem::write $stage $folder
    set out [file join $folder stage.spice]
    ortho::xschem::netlist [file join $folder stage.sch] $out
    set text [read_all $out]
    list [regexp -all -inline -line {^\.subckt.*$} $text] [regexp -all -inline -line {^XP1 .*$} $text] \
        [regexp -all -line {^XP\d } $text]
} -result {{{.subckt stage in_p in_n out_p out_n vdd vss} {.subckt input_pair ga gb da db s b}} {{XP1 in_p in_n out_p out_n tail vdd input_pair}} 4}

test xschem-netlist-home {a run works with an empty HOME and leaves it empty} -body {
    set home [file join $work home]
    file delete -force $home
    file mkdir $home
    set saved $env(HOME)
    set env(HOME) $home
    try {
        ortho::xschem::netlist [file join $work inverter inverter.sch] [file join $work home.spice]
    } finally {
        set env(HOME) $saved
    }
    set left [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $home -types hidden *] {^\.\.?$}]
    list $left [glob -nocomplain -directory $home *] [regexp {\.subckt inverter} [read_all [file join $work home.spice]]]
} -result {{} {} 1}

test xschem-netlist-parallel {eight runs at once all succeed} -body {
    set script [file join $work parallel.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $root lib]]
    puts $channel {package require ortho::xschem}
    puts $channel {ortho::xschem::netlist [lindex $argv 0] [lindex $argv 1]}
    close $channel
    set channels {}
    for {set index 1} {$index <= 8} {incr index} {
        set out [file join $work parallel$index.spice]
        file delete $out
        lappend channels [open |[list [info nameofexecutable] $script \
            [file join $work inverter inverter.sch] $out 2>@1] r]
    }
    set failures {}
    foreach channel $channels {
        set output [read $channel]
        if {[catch {close $channel}]} {
            lappend failures $output
        }
    }
    set texts {}
    for {set index 1} {$index <= 8} {incr index} {
        set out [file join $work parallel$index.spice]
        lappend texts [expr {[file exists $out] ? [read_all $out] : "missing"}]
    }
    list $failures [llength [lsort -unique $texts]]
} -result {{} 1}

test xschem-netlist-missing-symbol {a schematic with a symbol that does not exist fails} -body {
    set path [file join $work broken.sch]
    set text [ortho::xschem::schematic $inverter]
    set channel [open $path w]
    puts -nonewline $channel [string map {sg13_hv_pmos.sym nokit_pmos.sym} $text]
    close $channel
    ortho::xschem::netlist $path [file join $work broken.spice]
} -returnCodes error -match glob -result {xschem reported errors on */broken.sch:*Symbol not found: sg13g2_pr/nokit_pmos.sym*}

test xschem-netlist-off-pin {a label beside its pin fails} -body {
    set path [file join $work offpin inverter.sch]
    file mkdir [file dirname $path]
    set text [ortho::xschem::schematic $inverter]
    set channel [open $path w]
    puts -nonewline $channel [string map {"lab_pin.sym\} 100 10 " "lab_pin.sym\} 110 10 "} $text]
    close $channel
    ortho::xschem::netlist $path [file join $work offpin.spice]
} -returnCodes error -match glob -result {xschem netlist of */inverter.sch has pins on no labelled net (net1)}

test xschem-netlist-garbled {a schematic that is not xschem's format fails} -body {
    set path [file join $work garbled.sch]
    set channel [open $path w]
    puts $channel "C \{sg13g2_pr/sg13_hv_nmos.sym\} 0 0 0 0 \{name=XM1"
    close $channel
    ortho::xschem::netlist $path [file join $work garbled.spice]
} -returnCodes error -match glob -result {xschem * on */garbled.sch:*malformed*}

test xschem-netlist-no-file {a schematic that does not exist fails} -body {
    ortho::xschem::netlist [file join $work absent.sch] [file join $work absent.spice]
} -returnCodes error -match glob -result {schematic */absent.sch does not exist}

test xschem-netlist-no-tool {xschem missing from PATH fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $work nothing]
    try {
        ortho::xschem::netlist [file join $work inverter inverter.sch] [file join $work none.spice]
    } finally {
        set env(PATH) $saved
    }
} -returnCodes error -result {xschem is not installed or not on PATH}

test xschem-netlist-status {xschem exiting non-zero fails} -body {
    with_fake_xschem {echo "out of luck"; exit 3} {
        ortho::xschem::netlist [file join $work inverter inverter.sch] [file join $work status.spice]
    }
} -returnCodes error -match glob -result {xschem exited with status 3 on */inverter.sch:
out of luck}

test xschem-netlist-no-subckt {a netlist without the cell's .subckt line fails} -body {
    # The stand-in writes a netlist with the top level left as a comment.
    with_fake_xschem {
        while [ "$1" != "-o" ]; do shift; done
        printf '**.subckt inverter in out vdd vss\n**.ends\n.end\n' > "$2/inverter.spice"
    } {
        ortho::xschem::netlist [file join $work inverter inverter.sch] [file join $work nosubckt.spice]
    }
} -returnCodes error -match glob -result {xschem netlist of */inverter.sch has no '.subckt inverter' line}

test xschem-netlist-none {a run that writes no netlist fails} -body {
    with_fake_xschem {exit 0} {
        ortho::xschem::netlist [file join $work inverter inverter.sch] [file join $work none.spice]
    }
} -returnCodes error -match glob -result {xschem wrote no netlist for */inverter.sch}

test xschem-netlist-empty {an empty netlist fails} -body {
    with_fake_xschem {
        while [ "$1" != "-o" ]; do shift; done
        : > "$2/inverter.spice"
    } {
        ortho::xschem::netlist [file join $work inverter inverter.sch] [file join $work empty.spice]
    }
} -returnCodes error -match glob -result {xschem wrote no netlist for */inverter.sch}

cleanupTests
