# untrimmed trip points of codes 1 and 14 against the target
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
set low [search::trip 1 $temp]
set high [search::trip 14 $temp]
search::report trip_c1 $low
search::report trip_c14 $high
search::report margin_mv [measure::margin_mv $low $high [search::target]]
