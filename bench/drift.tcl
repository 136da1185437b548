# trip point of the code chosen at 27 C, from 0 to 70 C, each window centred on its trip at 27 C
source [file join [file dirname [info script]] search.tcl]

set code [search::best_code [search::target] 27]
set trips {}
foreach temp {0 27 70} {
    set trip [search::trip $code $temp [search::centre $code $temp]]
    lappend trips $trip
    search::report trip_t$temp $trip
}
search::report best_code $code
search::report trip_pp_mv [measure::peak_to_peak_mv $trips]
