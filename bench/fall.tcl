# supply fall at 0.1 V/us at the code chosen at 27 C: from 1.8 V, or the run's top, to 1.5 V, or the run's bottom
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
set bottom [expr {[info exists env(SIGNOFF_BOTTOM)] ? $env(SIGNOFF_BOTTOM) : 1.5}]
set top [expr {[info exists env(SIGNOFF_TOP)] ? $env(SIGNOFF_TOP) : 1.8}]
lassign [search::chosen $temp] code trip
set wave [search::fall $code $temp $bottom $top]
search::report delay_us [measure::fall_delay_us $wave $trip]
