# start-up ramp from 0 V at the code chosen at 27 C
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
set seconds [expr {[search::setting RAMP_US] * 1e-6}]
lassign [search::chosen $temp] code trip
set wave [search::ramp $code $temp $seconds]
search::report early_rstn_mv [measure::early_rstn_mv $wave $trip]

# the 10 us ramp reaches 1.98 V before anything settles, so its release is only printed when it happens
if {[catch {measure::release_over_mv $wave $trip} over]} {
    if {$seconds >= 1e-3} {
        error $over
    }
    puts "note: $over"
} else {
    search::report release_over_mv $over
}
