package provide ortho::runs 1.0

namespace eval ::ortho::runs {
    namespace export spiceinit prepare run_all run_or_fail figures finite not_finite options
}

# The kit's .spiceinit with one thread per run
proc ::ortho::runs::spiceinit {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $path]} {
        error "the kit's $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return "$text\nset num_threads=1\n"
}

# Run folder with its deck and .spiceinit
proc ::ortho::runs::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list deck.sp $deck .spiceinit [spiceinit]] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# RUNNING
# ngspice in each folder, at most `jobs` at once. Returns the folders that failed,
# each with its reason. progress, when given, is called with each folder as its
# run ends, the runs ended so far and their count.
proc ::ortho::runs::run_all {folders jobs {progress ""}} {
    variable state
    global env
    if {![string is entier -strict $jobs] || $jobs < 1} {
        error "jobs '$jobs' is not a whole number of at least 1"
    }
    set env(PDK) ihp-sg13g2
    array unset state
    set state(active) 0
    set state(failed) {}
    set state(ended) 0
    set state(count) [llength $folders]
    set state(progress) $progress
    set queue $folders
    while {[llength $queue] > 0 || $state(active) > 0} {
        while {$state(active) < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            set command {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1}
            set channel [open |[list sh -c $command sh $folder] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::ortho::runs::finished $channel $folder]
            incr state(active)
        }
        vwait ::ortho::runs::state(done)
    }
    set failed $state(failed)
    foreach folder $folders {
        if {![dict exists $failed $folder]} {
            set errors [log_errors $folder]
            if {$errors ne ""} {
                dict set failed $folder $errors
            }
        }
    }
    return $failed
}

# As run_all, with an error that names every failed run
proc ::ortho::runs::run_or_fail {folders jobs what {progress ""}} {
    set failed [run_all $folders $jobs $progress]
    if {[dict size $failed] > 0} {
        set reasons {}
        dict for {folder reason} $failed {
            lappend reasons "[file tail $folder]: $reason"
        }
        error "[dict size $failed] of [llength $folders] $what failed: [join $reasons {; }]"
    }
}

proc ::ortho::runs::finished {channel folder} {
    variable state
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend state(failed) $folder "ngspice failed: $message"
    }
    incr state(active) -1
    incr state(ended)
    if {$state(progress) ne ""} {
        {*}$state(progress) $folder $state(ended) $state(count)
    }
    set state(done) 1
}

# ngspice can report a bad model or deck and still exit with 0
proc ::ortho::runs::log_errors {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} {
        return "no log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set errors [lsearch -all -inline -regexp [split $text \n] {(?i)^\s*error|could not find|fatal}]
    return [join $errors {; }]
}


# First value of a list that is no finite number, or "" when there is none.
# Tcl takes nan and inf as doubles, and no plain number holds an n.
proc ::ortho::runs::not_finite {values} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            if {$value eq ""} {
                return "{}"
            }
            return $value
        }
    }
    return ""
}

proc ::ortho::runs::finite {value} {
    return [expr {[not_finite [list $value]] eq ""}]
}

# Figures a deck prints as "name = value"
proc ::ortho::runs::figures {folder {log run.log}} {
    set channel [open [file join $folder $log] r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![finite $value]} {
                error "[file join $folder $log]: $name = '$value' is not a number"
            }
            dict set result $name $value
        }
    }
    return $result
}

# Options of a check script: defaults {--flag value ...} give the flags it
# knows; returns them with argv's values in, or an error that shows the usage
proc ::ortho::runs::options {argv defaults script} {
    set usage "usage: tclsh $script [join [lmap {flag value} $defaults {string cat {[} $flag { } [string toupper [string range $flag 2 end]] {]}}] { }]"
    if {[llength $argv] % 2} {
        error "option [lindex $argv end] has no value; $usage"
    }
    set result $defaults
    foreach {flag value} $argv {
        if {![dict exists $defaults $flag]} {
            error "unknown option '$flag'; $usage"
        }
        dict set result $flag $value
    }
    return $result
}
