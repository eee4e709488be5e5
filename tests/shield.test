source [file join [file dirname [file normalize [info script]]] setup.tcl]

set shield [file join $root benches checks shield.py]
set plan [file join $cases shield one_plate.plan]

# One 10 um plate half over a stripe: 50 um2 at 68 aF/um2, 20 um of the plate's
# edges over the stripe at 49.517 aF/um and 10 um of the stripe's edge under the
# plate at 41.956 aF/um, 4.8099 fF by hand
proc compare {name lines {plan_file ""}} {
    if {$plan_file eq ""} {
        set plan_file $::plan
    }
    set netlist [write_case $name.spice [join $lines \n]\n]
    return [run $::python $::shield $plan_file $netlist]
}

proc ratio_of {output} {
    if {![regexp {\nout\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\w+)} $output -> area edge stripe hand got ratio verdict]} {
        return "no row: $output"
    }
    return [list $area $edge $stripe $hand $ratio $verdict]
}

test shield-hand {the hand figure of one plate over a stripe} -body {
    lassign [compare hand {"C1 out vss 4.8099f"}] status output
    list $status [ratio_of $output]
} -result {0 {50.0 20.0 10.0 4.8 1.0000 within}}

test shield-both-orders {capacitors count whichever node comes first, with the nets' pieces} -body {
    lassign [compare orders {"C1 out vss 4.0f" "C2 vss out__3 0.8099f" "C3 out in 9f"}] status output
    list $status [lindex [ratio_of $output] 4]
} -result {0 1.0000}

test shield-past-limit {5.2 % over and 5.2 % under fail, 4.8 % over passes} -body {
    list [lindex [compare over {"C1 out vss 5.0600f"}] 0] [lindex [compare under {"C1 out vss 4.5600f"}] 0] \
        [lindex [compare inside {"C1 out vss 5.0400f"}] 0]
} -result {1 1 0}

test shield-factor-two {a plate read at half or twice the hand figure fails} -body {
    list [lindex [compare half {"C1 out vss 2.405f"}] 0] [lindex [compare twice {"C1 out vss 9.62f"}] 0]
} -result {1 1}

test shield-garbled-value {a capacitance that is no number stops the comparison} -body {
    compare garbled {"C1 out vss four"}
} -match glob -result {2 {shield: *: 'four' is not a capacitance}}

test shield-no-capacitor {an output with no capacitor to vss stops the comparison} -body {
    compare no_vss {"C1 out in 4f"}
} -match glob -result {2 {shield: *: no capacitor between out and vss}}

test shield-missing-netlist {a missing netlist stops the comparison} -body {
    run $python $shield $plan [file join $scratch no_such.spice]
} -match glob -result {2 {shield: the netlist can't be read: *}}

test shield-garbled-plan {a plan line that is no box, and a plan without stripes, stop it} -body {
    list [compare garbled_plan {"C1 out vss 4f"} [file join $cases shield garbled.plan]] \
        [compare no_stripe {"C1 out vss 4f"} [file join $cases shield no_stripe.plan]]
} -match glob -result {{2 {shield: *garbled.plan:2: could not convert string to float: 'ten'}} {2 {shield: *no_stripe.plan: no stripe}}}

cleanupTests
