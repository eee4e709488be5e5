# Post script of the linearity bench: reads linearity_frames.txt of the run in
# SIGNOFF_DIR and prints each frame, the least-squares line over every frame and
# the zero level after full scale. Any missing or garbled frame stops the run.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ortho::post
ortho::post::main linearity_fit ortho::linearity ortho::linearity::frames_report
