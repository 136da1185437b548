# falling trip of the code chosen at 27 C: settled at the top level, VDD falls at the run's rate
# (mV/us) past the code's trip point
source [file join [file dirname [info script]] search.tcl]

set temp [search::corner_temp]
set top [search::setting TOP]
set rate [search::setting RATE]
lassign [search::chosen $temp] code trip

# the brown-out row lets RSTN answer within 50 us, so a fall may end that much lower
set allowance [expr {$rate * 50.0}]
lassign [search::slow_fall $code $temp $top $rate [expr {$trip - ($allowance + 80.0) / 1000.0}]] wave start
set level [measure::falling_level $wave $start]
search::report fall_level_v $level
search::report fall_offset_mv [expr {($level - $trip) * 1000.0}]
search::report trip_error_mv [measure::fall_trip_error_mv $level $trip $allowance]
