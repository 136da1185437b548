# supply lost and regained at the code chosen at 27 C: RSTN must stay low on the way back up
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
set bottom [search::setting BOTTOM]
set length [expr {$bottom < 0.25 ? 200e-6 : 1e-3}]
lassign [search::chosen $temp] code trip
lassign [search::dropout $code $temp $bottom $length] wave back
search::report early_rstn_mv [measure::early_rstn_mv $wave $trip $back]
