# Post script of the loop bench: reads loop_STATE_MODE.txt of the run in
# SIGNOFF_DIR for the states named as arguments and prints each state's margins
# and crossovers and the least over the states. A missing or garbled file stops
# the run.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ortho::post
ortho::post::main loop_margins ortho::margin ortho::margin::loop_report $argv
