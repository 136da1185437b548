# untrimmed trip points of codes 1 and 14 against the target, in windows placed from the tester's
# reads at the run's temperature
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
set centres [list [search::centre 1 $temp] [search::centre 14 $temp]]
set low [search::trip 1 $temp [lindex $centres 0]]
set high [search::trip 14 $temp [lindex $centres 1]]
search::report trip_c1 $low
search::report trip_c14 $high
search::report margin_mv [measure::margin_mv $low $high [search::target]]
