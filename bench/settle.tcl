# trip point of the code chosen at 27 C at the run's temperature, read after the benches' settling
# hold and again after ten times that hold in the same window. A trip read while the tap chain still
# moves changes with the hold
source [file join [file dirname [info script]] search.tcl]

set factor 10
set temp [search::corner_temp]
lassign [search::chosen $temp] code trip
set long [search::trip_after_longer_hold $code $temp $factor]
search::report hold_s [search::hold_time $temp]
search::report long_hold_s [expr {$factor * [search::hold_time $temp]}]
search::report long_trip_v $long
search::report hold_change_mv [measure::peak_to_peak_mv [list $trip $long]]
