package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch

if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}

# Runs a command and returns {status output}, status 0 for success
proc run {args} {
    set status [catch {exec {*}$args << "" 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    regsub {\n?child process exited abnormally$} $output "" output
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
