# the tester's code against a sixteen-code trim, both at 27 C
source [file join [file dirname [info script]] search.tcl]

set target [search::target]
set tester [search::best_code $target 27]
set trips [search::all_trips 27]
set trim [measure::best_code $trips $target]
search::report tester_code $tester
search::report trim_code $trim
search::report tester_trip_v [lindex $trips $tester]
search::report trim_trip_v [lindex $trips $trim]
search::report code_difference [expr {abs($tester - $trim)}]
search::report runs $search::runs
