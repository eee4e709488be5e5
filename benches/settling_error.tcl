# Post script of the settling bench: reads settling_values.txt of the run in
# SIGNOFF_DIR and prints the error of Vd at the end of the gate against its
# settled value in hold. A missing or garbled value stops the run.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ortho::post
ortho::post::main settling_error ortho::linearity ortho::linearity::settling_report
