# supply fall from 1.8 V at 0.1 V/us, at the code chosen at 27 C: to 1.5 V, or as deep as the run's bottom
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
set bottom [expr {[info exists env(SIGNOFF_BOTTOM)] ? $env(SIGNOFF_BOTTOM) : 1.5}]
lassign [search::chosen $temp] code trip
set wave [search::fall $code $temp $bottom]
search::report delay_us [measure::fall_delay_us $wave $trip]
