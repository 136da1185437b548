# fast ramp to 1.50 V, below the trip point of the chosen code, then a long hold: RSTN must stay low
# while the reference side settles
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
lassign [search::chosen $temp] code trip
set wave [search::hold $code $temp 1.5 10e-6 5e-3]
search::report early_rstn_mv [measure::early_rstn_mv $wave $trip]
