# trip point of every code at the run's temperature
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
set trips {}
for {set code 0} {$code < 16} {incr code} {
    set trip [search::trip $code $temp]
    lappend trips $trip
    search::report trip_c$code $trip
}

search::report trimmed_trip_v [lindex $trips [measure::best_code $trips [search::target]]]
search::report min_step_mv [measure::min_step_mv $trips]
search::report max_step_mv [measure::max_step_mv $trips]
search::report code_range_mv [measure::code_range_mv $trips]
