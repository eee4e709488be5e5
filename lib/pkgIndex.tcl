package ifneeded ortho::params 1.0 [list source [file join $dir params.tcl]]
package ifneeded ortho::pair 1.0 [list source [file join $dir pair.tcl]]
package ifneeded ortho::emit 1.0 [list source [file join $dir emit.tcl]]
