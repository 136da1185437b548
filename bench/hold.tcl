# fast ramp to a level below the trip point, then a long hold: RSTN must stay low while the
# reference side and the comparator settle. The level is 1.50 V, or the run's distance (mV) under
# the trip point of the chosen code
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
lassign [search::chosen $temp] code trip
if {[info exists env(SIGNOFF_UNDER)]} {
    set wave [search::hold $code $temp [expr {$trip - [search::setting UNDER] / 1000.0}] 10e-6 0]
} else {
    set wave [search::hold $code $temp 1.5 10e-6 5e-3]
}
search::report early_rstn_mv [measure::early_rstn_mv $wave $trip]
