package provide ortho::post 1.0

# The frame of a bench's post script in signoff: the run folder from SIGNOFF_DIR,
# the report of a package's command on it, and exit 1 with the script's name on
# any error, so that a missing or garbled file stops the run.
namespace eval ::ortho::post {
    namespace export main
}

# name: the script's name for messages; package: the package that holds the
# report; report: a command prefix called with the folder and then args
proc ::ortho::post::main {name package report args} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail $name "SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
    if {![file isdirectory $folder]} {
        fail $name "SIGNOFF_DIR $folder is not a folder"
    }
    if {[catch {
        package require $package
        {*}$report $folder {*}$args
    } lines]} {
        fail $name $lines
    }
    puts [join $lines \n]
    exit 0
}

proc ::ortho::post::fail {name message} {
    puts stderr "$name: $message"
    exit 1
}
