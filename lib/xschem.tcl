package provide ortho::xschem 1.0

namespace eval ::ortho::xschem {
    namespace export schematic symbol write netlist symbol_ports

    variable kit ihp-sg13g2
    variable version {xschem version=3.4.7 file_version=1.2}

    # KIT SYMBOLS
    # Pin name, description key and end point of each pin, in the order of @pinlist
    variable kit_symbols {
        sg13_hv_nmos {sg13g2_pr/sg13_hv_nmos.sym {D d 20 -30  G g -20 0  S s 20 30  B b 20 0}}
        sg13_hv_pmos {sg13g2_pr/sg13_hv_pmos.sym {D d 20 30  G g -20 0  S s 20 -30  B b 20 0}}
        cap_cmim     {sg13g2_pr/cap_cmim.sym     {c0 plus 0 -30  c1 minus 0 30}}
    }

    # Keys of each kind of instance, beyond kind and name
    variable kinds {
        mos  {model d g s b w l ng}
        cap  {model plus minus w l}
        cell {cell pins}
    }
    variable models {
        mos {sg13_hv_nmos sg13_hv_pmos}
        cap {cap_cmim}
    }

    variable port_symbols {in devices/ipin.sym out devices/opin.sym inout devices/iopin.sym}
    variable runs 0
}

# CHECKING
proc ::ortho::xschem::check_name {what value {pattern {^[A-Za-z_][A-Za-z0-9_]*$}}} {
    if {![regexp $pattern $value]} {
        error "$what '$value' is not a plain name (letters, digits and _)"
    }
}

proc ::ortho::xschem::check_keys {what value required} {
    if {[catch {dict size $value}]} {
        error "$what is not a dict: $value"
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            error "$what has no '$key'"
        }
    }
    foreach key [dict keys $value] {
        if {$key ni $required} {
            error "$what has an unknown key '$key' (known: [join $required {, }])"
        }
    }
}

proc ::ortho::xschem::check_size {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what '$value' is not a positive number of um"
    }
}

# Ports as an ordered dict of name and direction
proc ::ortho::xschem::ports {desc} {
    variable port_symbols
    set cell [dict get $desc cell]
    set result [dict create]
    foreach port [dict get $desc ports] {
        if {[llength $port] != 2} {
            error "cell $cell: port '$port' is not {name direction}"
        }
        lassign $port name direction
        check_name "cell $cell: port" $name
        if {![dict exists $port_symbols $direction]} {
            error "cell $cell: port $name has direction '$direction', not in, out or inout"
        }
        if {[dict exists $result $name]} {
            error "cell $cell: port $name is listed twice"
        }
        dict set result $name $direction
    }
    if {[dict size $result] == 0} {
        error "cell $cell has no ports"
    }
    return $result
}

proc ::ortho::xschem::check_description {desc} {
    check_keys "the cell description" $desc {cell ports instances}
    set cell [dict get $desc cell]
    check_name "cell name" $cell
    ports $desc
    check_instances $cell [dict get $desc instances]
}

proc ::ortho::xschem::check_instances {cell instances} {
    variable kinds
    variable models
    if {[llength $instances] == 0} {
        error "cell $cell has no instances"
    }
    set seen {}
    foreach instance $instances {
        if {[catch {dict get $instance kind} kind]} {
            error "cell $cell: instance without a kind: $instance"
        }
        if {![dict exists $kinds $kind]} {
            error "cell $cell: unknown kind '$kind' (known: [join [dict keys $kinds] {, }])"
        }
        if {[catch {dict get $instance name} name]} {
            error "cell $cell: $kind instance without a name: $instance"
        }
        set what "cell $cell: instance $name"
        check_keys $what $instance [list kind name {*}[dict get $kinds $kind]]

        check_name "cell $cell: instance name" $name
        if {![string match X* $name]} {
            error "$what: the name must begin with X, because every kit device is a subcircuit in the models"
        }
        if {[string tolower $name] in $seen} {
            error "cell $cell: instance name $name is used twice"
        }
        lappend seen [string tolower $name]

        switch -- $kind {
            mos - cap {
                set model [dict get $instance model]
                if {$model ni [dict get $models $kind]} {
                    error "$what: model '$model' is not one of [join [dict get $models $kind] {, }]"
                }
                check_size "$what: w" [dict get $instance w]
                check_size "$what: l" [dict get $instance l]
                if {$kind eq "mos"} {
                    set ng [dict get $instance ng]
                    if {![string is entier -strict $ng] || $ng < 1} {
                        error "$what: ng '$ng' is not a whole number of at least 1"
                    }
                    set terminals {d g s b}
                } else {
                    set terminals {plus minus}
                }
                foreach terminal $terminals {
                    check_name "$what: net on $terminal" [dict get $instance $terminal] {^[A-Za-z0-9_]+$}
                }
            }
            cell {
                check_name "$what: cell" [dict get $instance cell]
                set pins [dict get $instance pins]
                if {[catch {dict size $pins}] || [llength $pins] % 2 != 0} {
                    error "$what: pins '$pins' are not pairs of pin and net"
                }
                if {[dict size $pins] * 2 != [llength $pins]} {
                    error "$what: a pin is connected twice"
                }
                dict for {pin net} $pins {
                    check_name "$what: pin" $pin
                    check_name "$what: net on $pin" $net {^[A-Za-z0-9_]+$}
                }
            }
        }
    }
}

# Ports of an instantiated cell, and a check that the instance connects exactly these
proc ::ortho::xschem::cell_ports {cell instance cells} {
    set name [dict get $instance name]
    set child [dict get $instance cell]
    if {![dict exists $cells $child]} {
        error "cell $cell: instance $name of $child: the ports of $child are not known"
    }
    set ports {}
    foreach port [dict get $cells $child] {
        lappend ports [lindex $port 0]
    }
    set pins [dict get $instance pins]
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "cell $cell: instance $name leaves pin $port of $child unconnected"
        }
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $ports} {
            error "cell $cell: instance $name connects pin $pin, which $child does not have (pins: [join $ports {, }])"
        }
    }
    return $ports
}

# GEOMETRY
proc ::ortho::xschem::up {value {step 20}} {
    return [expr {int(ceil(double($value) / $step)) * $step}]
}

# Pins of our own symbols: the first half on the left, the rest on the right, 20 apart
proc ::ortho::xschem::symbol_geometry {ports} {
    set longest 0
    foreach port $ports {
        set longest [expr {max($longest, [string length $port])}]
    }
    set half [up [expr {max(60, 10 * $longest + 20)}]]
    set left [expr {([llength $ports] + 1) / 2}]
    set pins {}
    set index 0
    foreach port $ports {
        if {$index < $left} {
            lappend pins $port [expr {-$half - 20}] [expr {20 * $index}]
        } else {
            lappend pins $port [expr {$half + 20}] [expr {20 * ($index - $left)}]
        }
        incr index
    }
    set bottom [expr {20 * ($left - 1) + 20}]
    return [dict create half $half top -40 bottom $bottom pins $pins]
}

proc ::ortho::xschem::number {value} {
    return [format %gu $value]
}

proc ::ortho::xschem::header {generator} {
    variable version
    if {$generator eq ""} {
        return "v {$version}"
    }
    if {[regexp {[\n\r{}\\]} $generator]} {
        error "generator '$generator' must be one line without braces or backslashes"
    }
    return "v {$version\n* generated by $generator\n}"
}

# SCHEMATIC
# Symbol, pins {name x y net}, box {left top right bottom} and attributes of one instance
proc ::ortho::xschem::placement {cell instance cells} {
    variable kit_symbols
    set name [dict get $instance name]
    switch -- [dict get $instance kind] {
        mos - cap {
            lassign [dict get $kit_symbols [dict get $instance model]] symbol pin_table
            set pins {}
            foreach {pin key x y} $pin_table {
                lappend pins [list $pin $x $y [dict get $instance $key]]
            }
            set attributes [list name=$name]
            if {[dict get $instance kind] eq "mos"} {
                lappend attributes w=[number [dict get $instance w]] l=[number [dict get $instance l]] \
                    ng=[dict get $instance ng] m=1 model=[dict get $instance model]
                set box {-20 -40 60 40}
            } else {
                # The kit symbol computes its capacitance from w and l, which must be plain numbers.
                lappend attributes model=[dict get $instance model] \
                    w=[format %ge-6 [dict get $instance w]] l=[format %ge-6 [dict get $instance l]] m=1
                set box {-20 -40 80 40}
            }

            # Empty spiceprefix keeps the X of our names, which the template would double.
            lappend attributes {spiceprefix=""}
        }
        cell {
            set ports [cell_ports $cell $instance $cells]
            set geometry [symbol_geometry $ports]
            set symbol [dict get $instance cell].sym
            set pins {}
            foreach {pin x y} [dict get $geometry pins] {
                lappend pins [list $pin $x $y [dict get $instance pins $pin]]
            }
            set half [dict get $geometry half]
            set box [list [expr {-$half - 20}] [dict get $geometry top] \
                [expr {$half + 20}] [dict get $geometry bottom]]
            set attributes [list name=$name]
        }
    }
    return [list $symbol $pins $box $attributes]
}

proc ::ortho::xschem::schematic {desc {cells {}} {generator ""}} {
    variable port_symbols
    check_description $desc
    set cell [dict get $desc cell]
    set ports [ports $desc]

    set placements {}
    set longest 0
    set width 0
    set height 0
    foreach instance [dict get $desc instances] {
        set placed [placement $cell $instance $cells]
        lappend placements $placed
        lassign [lindex $placed 2] left top right bottom
        set width [expr {max($width, $right - $left)}]
        set height [expr {max($height, $bottom - $top)}]
        foreach pin [lindex $placed 1] {
            set longest [expr {max($longest, [string length [lindex $pin 3]])}]
        }
    }
    foreach port [dict keys $ports] {
        set longest [expr {max($longest, [string length $port])}]
    }

    # Room for a label's text on either side of an instance
    set room [up [expr {8 * $longest + 20}]]
    set pitch_x [up [expr {$width + 2 * $room + 40}]]
    set pitch_y [up [expr {$height + 80}]]
    set columns [expr {int(ceil(sqrt([llength $placements])))}]

    set lines [list [header $generator] {G {}} {K {}} {V {}} {S {}} {E {}}]

    # PORTS
    set x [expr {-2 * $room - 80}]
    set y 0
    set index 0
    dict for {port direction} $ports {
        incr index
        lappend lines "C {[dict get $port_symbols $direction]} $x $y 0 0 {name=p$index lab=$port}"
        incr y 40
    }

    # INSTANCES
    set label 0
    set index 0
    foreach placed $placements {
        lassign $placed symbol pins box attributes
        lassign $box left top
        set column [expr {$index % $columns}]
        set row [expr {$index / $columns}]
        set origin_x [expr {$column * $pitch_x + $room - $left}]
        set origin_y [expr {$row * $pitch_y - $top}]
        lappend lines "C {$symbol} $origin_x $origin_y 0 0 {[join $attributes]}"
        foreach pin $pins {
            lassign $pin -> x y net
            incr label
            set flip [expr {$x > 0 ? 1 : 0}]
            lappend lines "C {devices/lab_pin.sym} [expr {$origin_x + $x}] [expr {$origin_y + $y}] 0 $flip {name=l$label sig_type=std_logic lab=$net}"
        }
        incr index
    }
    return [join $lines \n]\n
}

# SYMBOL
proc ::ortho::xschem::symbol {desc {generator ""}} {
    check_description $desc
    set ports [ports $desc]
    set geometry [symbol_geometry [dict keys $ports]]
    set half [dict get $geometry half]
    set top [dict get $geometry top]
    set bottom [dict get $geometry bottom]

    set lines [list [header $generator] {G {}}]
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines {V {}} {S {}} {E {}}

    # BODY
    foreach {x1 y1 x2 y2} [list -$half $top $half $top $half $top $half $bottom \
            $half $bottom -$half $bottom -$half $bottom -$half $top] {
        lappend lines "L 4 $x1 $y1 $x2 $y2 {}"
    }
    lappend lines "T {@symname} 0 [expr {$top + 4}] 0 0 0.3 0.3 {hcenter=true}"
    lappend lines "T {@name} -$half [expr {$top - 16}] 0 0 0.2 0.2 {}"

    # PINS
    foreach {port x y} [dict get $geometry pins] {
        set direction [dict get $ports $port]
        if {$x < 0} {
            set inner [expr {$x + 20}]
            set text "T {$port} [expr {$inner + 5}] [expr {$y - 6}] 0 0 0.2 0.2 {}"
        } else {
            set inner [expr {$x - 20}]
            set text "T {$port} [expr {$inner - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}"
        }
        lappend lines "L 4 $x $y $inner $y {}"
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
        lappend lines $text
    }
    return [join $lines \n]\n
}

# Port names of a symbol file, in pin order
proc ::ortho::xschem::symbol_ports {path} {
    if {[catch {open $path r} channel]} {
        error "symbol $path can't be read: $channel"
    }
    set text [read $channel]
    close $channel
    set ports {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}$} $line -> attributes]
                && [regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            lappend ports $name
        }
    }
    if {[llength $ports] == 0} {
        error "symbol $path has no pins"
    }
    return $ports
}

# WRITING
# The symbols of instantiated cells are read from the folder, so cells are written from the bottom up.
proc ::ortho::xschem::write {desc folder {generator ""}} {
    check_description $desc
    set cell [dict get $desc cell]
    set cells [dict create]
    foreach instance [dict get $desc instances] {
        if {[dict get $instance kind] ne "cell"} continue
        set child [dict get $instance cell]
        if {$child eq $cell} {
            error "cell $cell instantiates itself"
        }
        set path [file join $folder $child.sym]
        if {![file exists $path]} {
            error "cell $cell: the symbol $path of instance [dict get $instance name] is missing (write $child first)"
        }
        dict set cells $child [symbol_ports $path]
    }
    set views [dict create \
        $cell.sch [schematic $desc $cells $generator] \
        $cell.sym [symbol $desc $generator]]

    file mkdir $folder
    dict for {name text} $views {
        set path [file join $folder $name]
        set channel [open $path.part w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.part $path
    }
    return [list [file join $folder $cell.sch] [file join $folder $cell.sym]]
}

# NETLISTING
proc ::ortho::xschem::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Own cells that a schematic uses, read from the schematics next to it
proc ::ortho::xschem::used_cells {schematic {seen {}}} {
    set folder [file dirname $schematic]
    set text [read_file $schematic]
    foreach {-> symbol} [regexp -all -inline -line {^C \{([^\}]*)\}} $text] {
        if {[string match devices/* $symbol] || [string match sg13g2_pr/* $symbol]} continue
        set child [file rootname [file tail $symbol]]
        if {$child in $seen} continue
        lappend seen $child
        set path [file join $folder $child.sch]
        if {[file exists $path]} {
            set seen [used_cells $path $seen]
        }
    }
    return $seen
}

# Lines that xschem prints on every good run; any other line is taken as an error
proc ::ortho::xschem::expected_line {line} {
    foreach pattern {
        {^\s*$}
        {^Using run time directory XSCHEM_SHAREDIR = }
        {^Sourcing \S+ init file$}
        {^MODELS_(NGSPICE|XYCE): }
        {^Created \S+ dir with template xschemrc$}
        {^-+/\S+$}
        {^Warning: open net: \S+$}
    } {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

proc ::ortho::xschem::netlist {schematic out} {
    variable kit
    variable runs
    global env

    # TOOL AND KIT
    # auto_execok caches its answers, so PATH is searched here.
    set found 0
    foreach directory [split [expr {[info exists env(PATH)] ? $env(PATH) : ""}] :] {
        if {$directory ne "" && [file executable [file join $directory xschem]]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "xschem is not installed or not on PATH"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) $kit libs.tech xschem xschemrc]
    if {![file exists $rcfile]} {
        error "the kit's xschem set-up $rcfile is missing"
    }
    set schematic [file normalize $schematic]
    if {![file isfile $schematic]} {
        error "schematic $schematic does not exist"
    }
    set cell [file rootname [file tail $schematic]]

    # RUN
    # A netlist folder of its own keeps parallel runs apart. It is also the run's
    # HOME, because xschem rewrites HOME/.xschem/recent_files on every run and a
    # run reading it while another writes it stops on a garbled file.
    set out [file normalize $out]
    set folder $out.xschem[pid].[incr runs]
    file delete -force $folder
    file mkdir [file join $folder .xschem]

    # Own symbols are found through the kit set-up's user library path.
    set child_environment [list PDK $kit XSCHEM_USER_LIBRARY_PATH [file dirname $schematic] HOME $folder]
    set saved [dict create]
    foreach {name value} $child_environment {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    set command [list xschem -q -x -r -n -s --rcfile $rcfile \
        --tcl {set undo_type memory; set top_is_subckt 1; set spiceprefix 1} \
        -o $folder $schematic]

    # xschem names its /tmp/xschem_web_* folder from a seed of the current second and gives up
    # after five names, so a sixth run started in the same second fails. Such runs wait and retry.
    for {set attempt 1} {$attempt <= 20} {incr attempt} {
        set status [catch {exec {*}$command << "" 2>@1} output options]
        if {![string match "*create_tmpdir(): failed to create*" $output]} break
        after [expr {1000 - [clock milliseconds] % 1000 + int(rand() * 1000)}]
    }
    foreach {name value} $child_environment {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset env($name)
        }
    }

    try {
        if {$status != 0} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                regsub {\n?child process exited abnormally$} $output "" output
                error "xschem exited with status [lindex $code 2] on $schematic:\n$output"
            }
            error "xschem could not be run on $schematic: $output"
        }
        set errors {}
        foreach line [split $output \n] {
            if {![expected_line $line]} {
                lappend errors $line
            }
        }
        if {[llength $errors] > 0} {
            error "xschem reported errors on $schematic:\n[join $errors \n]"
        }

        # NETLIST CHECKS
        set written [file join $folder $cell.spice]
        if {![file exists $written] || [file size $written] == 0} {
            error "xschem wrote no netlist for $schematic"
        }
        set text [read_file $written]
        if {[regexp -line {^.*IS MISSING.*$} $text missing]} {
            error "xschem netlist of $schematic has a missing symbol: [string trim $missing {* }]"
        }
        if {![regexp -line -nocase "^\\.subckt ${cell}(\\s|\$)" $text]} {
            error "xschem netlist of $schematic has no '.subckt $cell' line"
        }

        # A symbol of the same name elsewhere on the library path would win over ours.
        set folder_of_cell [file dirname $schematic]
        foreach name [used_cells $schematic] {
            if {![regexp -line -nocase "^\\.subckt ${name}(\\s|\$)" $text]} {
                error "xschem netlist of $schematic has no '.subckt $name' line"
            }
            set expected [file join $folder_of_cell $name.sym]
            set pattern "(?n)^\\*\\* sym_path: (.*)\\n(?:\\*.*\\n)*\\.subckt ${name}(?:\\s|\$)"
            if {![regexp $pattern $text -> found] || [file normalize $found] ne $expected} {
                error "xschem took the symbol of $name from elsewhere than $expected"
            }
        }

        # A label that misses its pin leaves the pin on a net that xschem names netN.
        set labels {}
        foreach name [list $cell {*}[used_cells $schematic]] {
            set path [file join $folder_of_cell $name.sch]
            if {[file exists $path]} {
                lappend labels {*}[regexp -all -inline {\mlab=[^\s\}]+} [read_file $path]]
            }
        }
        set unnamed {}
        foreach line [split $text \n] {
            if {[string match {[*.]*} $line]} continue
            foreach word [regexp -all -inline {\S+} $line] {
                if {[regexp {^net\d+$} $word] && "lab=$word" ni $labels && $word ni $unnamed} {
                    lappend unnamed $word
                }
            }
        }
        if {[llength $unnamed] > 0} {
            error "xschem netlist of $schematic has pins on no labelled net ([join $unnamed {, }])"
        }

        file mkdir [file dirname $out]
        set channel [open $out.part w]
        puts -nonewline $channel [string trimright $text]\n
        close $channel
        file rename -force $out.part $out
    } finally {
        file delete -force $folder
    }
    return $out
}
