# trip point of every code at the run's temperature: the tester's pair first, then outwards
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
set trips [search::all_trips $temp]
for {set code 0} {$code < 16} {incr code} {
    search::report trip_c$code [lindex $trips $code]
}

search::report trimmed_trip_v [lindex $trips [measure::best_code $trips [search::target]]]
search::report min_step_mv [measure::min_step_mv $trips]
search::report max_step_mv [measure::max_step_mv $trips]
search::report code_range_mv [measure::code_range_mv $trips]
