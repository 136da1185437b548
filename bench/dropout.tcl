# supply lost and regained at the code chosen at 27 C: RSTN must stay low on the way back up. With
# the argument "fast", VDD drops from 1.8 V to 0 V in 0.2 us, stays there 10 us and returns to
# 1.98 V in 10 us; otherwise it drops at 0.1 V/us to the run's bottom and returns on the 1 ms ramp
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
lassign [search::chosen $temp] code trip
if {[lindex $argv 0] eq "fast"} {
    lassign [search::dropout $code $temp 0.0 10e-6 0.2e-6 10e-6] wave back
} else {
    set bottom [search::setting BOTTOM]
    set length [expr {$bottom < 0.25 ? 200e-6 : 1e-3}]
    lassign [search::dropout $code $temp $bottom $length] wave back
}
search::report early_rstn_mv [measure::early_rstn_mv $wave $trip $back]
