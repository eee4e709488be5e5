# Post script of the noise bench: reads the files that the run in SIGNOFF_DIR wrote
# and prints the static case against .noise, the .noise of each phase and the
# hold noise over the cycles. Any missing or garbled file stops the run.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ortho::post
ortho::post::main noise_figures ortho::noise ortho::noise::report
