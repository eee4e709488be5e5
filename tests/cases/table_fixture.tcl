set source [lindex $argv 0]
if {$source eq ""} {
    set source build/tables/sg13_hv_nmos_tt.tab
}
set target tests/cases/tables/sg13_hv_nmos_tt.tab

set keep_l {1 1.5}
set keep_vds {0.8 1.2}
set keep_vsb {0 0.25}
set vgs_low 0.5
set vgs_high 1.5

set input [open $source r]
set output [open $target w]
puts $output "# unit-test fixture cut from $source by tests/cases/table_fixture.tcl"
set columns {}
while {[gets $input line] >= 0} {
    if {[string match #* $line]} continue
    if {$columns eq ""} {
        puts $output $line
        if {[string match columns* $line]} {
            set columns [lrange $line 1 end]
        }
        continue
    }
    foreach name $columns value $line {
        set $name $value
    }
    if {$l in $keep_l && $vds in $keep_vds && $vsb in $keep_vsb
            && $vgs >= $vgs_low - 1e-9 && $vgs <= $vgs_high + 1e-9} {
        puts $output $line
    }
}
close $input
close $output
