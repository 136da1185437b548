package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure.tcl]
source [file join $here cases waves.tcl]
set scratch [makeDirectory measure_scratch]

proc wave_of {name args} {
    set path [wave::$name [file join $::scratch $name.txt] {*}$args]
    measure::read_wave $path {v(vdd) v(rstn)}
}

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# a wave as read_wave gives it, from rows of time, VDD and RSTN
proc rows_wave {rows} {
    set wave [dict create time {} v(vdd) {} v(rstn) {}]
    foreach row $rows {
        lassign $row time vdd rstn
        dict lappend wave time $time
        dict lappend wave v(vdd) $vdd
        dict lappend wave v(rstn) $rstn
    }
    return $wave
}

# each value within 0.01 of its expected value
customMatch values {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {abs($got - $want) > 0.01} {
            return 0
        }
    }
    return 1
}}}

# trip point

test trip-known "mean of the VDD/2 crossings up and down" -body {
    dict get [measure::trip [wave_of sweep] 0] trip
} -match near -result {1.62 0.0002}

test trip-rising-edge "rising crossing at 1.63 V, not the falling one" -body {
    dict get [measure::trip [wave_of sweep] 0] rising
} -match near -result {1.63 0.0002}

test trip-falling-edge "falling crossing at 1.61 V" -body {
    dict get [measure::trip [wave_of sweep] 0] falling
} -match near -result {1.61 0.0002}

test trip-below "RSTN already high when the window opens" -body {
    dict get [measure::trip [wave_of sweep] 1.5e-3] status
} -result below

test trip-above "RSTN never rises in the window" -setup {
    set path [file join $scratch flat.txt]
    wave::write $path [lmap t {0 1 2 3} {list [expr {$t * 1e-6}] [expr {1.5 + 0.01 * $t}] 0}]
} -body {
    dict get [measure::trip [measure::read_wave $path {v(vdd) v(rstn)}] 0] status
} -result above

test trip-no-fall "a rise that never falls is an error" -setup {
    set path [file join $scratch stuck.txt]
    wave::write $path [lmap t {0 1 2 3} {list [expr {$t * 1e-6}] 1.6 [expr {$t > 1 ? 1.6 : 0}]}]
} -body {
    measure::trip [measure::read_wave $path {v(vdd) v(rstn)}] 0
} -returnCodes error -match glob -result {*never fell*}

# start-up ramp

test trip-no-fall-message "the message gives the time of the rise" -setup {
    set path [file join $scratch stuck.txt]
    wave::write $path [lmap t {0 1 2 3} {list [expr {$t * 1e-6}] 1.6 [expr {$t > 1 ? 1.6 : 0}]}]
} -body {
    measure::trip [measure::read_wave $path {v(vdd) v(rstn)}] 0
} -returnCodes error -result {measure: RSTN rose at 1.5e-06 s but never fell on the way down}

test early-counts-pulse "a 300 mV pulse at VDD = 1.0 V counts" -body {
    measure::early_rstn_mv [wave_of ramp] 1.62
} -match near -result {300 0.01}

test early-window-edge "a pulse within 50 mV of the trip does not count, one below it does" -body {
    list [measure::early_rstn_mv [wave_of ramp 0.9] 1.62] [measure::early_rstn_mv [wave_of ramp 0.9] 1.66]
} -result {300.0 900.0}

test early-window-boundary "RSTN exactly 50 mV under the trip counts, 1 mV closer does not" -body {
    set wave [rows_wave {{0 1.0 0.0} {1e-6 1.57 0.5} {2e-6 1.571 0.9} {3e-6 1.6 1.6}}]
    list [measure::early_rstn_mv $wave 1.62] [measure::early_rstn_mv $wave 1.621]
} -result {500.0 900.0}

test early-after "a pulse before the given time does not count" -body {
    list [measure::early_rstn_mv [wave_of ramp] 1.62 0.6e-3] [measure::early_rstn_mv [wave_of ramp] 1.62]
} -result {0.0 300.0}

test early-after-end "a window that opens after the wave ends is an error" -body {
    measure::early_rstn_mv [wave_of ramp] 1.62 2e-3
} -returnCodes error -result {measure: VDD never lies 50 mV below the trip point 1.6200 V after 0.002 s}

test release-90 "release at 90% of VDD, 1.698 V, is 78 mV over a 1.62 V trip" -body {
    measure::release_over_mv [wave_of ramp] 1.62
} -match near -result {78 0.5}

test release-sign "a trip above the release gives a negative figure" -body {
    measure::release_over_mv [wave_of ramp] 1.75
} -match near -result {-52 0.5}

test release-missing "no release is an error" -setup {
    set path [file join $scratch low.txt]
    wave::write $path [lmap t {0 1 2 3} {list [expr {$t * 1e-6}] [expr {0.5 * $t}] 0}]
} -body {
    measure::release_over_mv [measure::read_wave $path {v(vdd) v(rstn)}] 1.62
} -returnCodes error -match glob -result {*never passes*}

# supply fall

test fall-known "RSTN below 10% of VDD 27.2 us after VDD passes 1.62 V" -body {
    measure::fall_delay_us [wave_of fall] 1.62
} -match near -result {27.2 0.05}

test fall-trip-moves-start "a lower trip starts the count later" -body {
    measure::fall_delay_us [wave_of fall] 1.52
} -match near -result {26.2 0.05}

test fall-no-crossing "a trip below the whole fall is an error" -body {
    measure::fall_delay_us [wave_of fall] 1.4
} -returnCodes error -match glob -result {*never falls through*}

# trip lists

test steps-known "steps of 30, 20 and 40 mV" -body {
    list [measure::min_step_mv {1.40 1.43 1.45 1.49}] [measure::max_step_mv {1.40 1.43 1.45 1.49}] [measure::code_range_mv {1.40 1.43 1.45 1.49}]
} -match values -result {20 40 90}

test steps-reversed "codes that fall give negative steps and range" -body {
    list [measure::min_step_mv {1.49 1.45 1.43 1.40}] [measure::max_step_mv {1.49 1.45 1.43 1.40}] [measure::code_range_mv {1.49 1.45 1.43 1.40}]
} -match values -result {-40 -20 -90}

test best-code-orders "the nearest code, whichever order the trips come in" -body {
    list [measure::best_code {1.60 1.63} 1.62] [measure::best_code {1.63 1.60} 1.62] [measure::best_code {1.50 1.58 1.61 1.66} 1.62]
} -result {1 0 2}

test margin-orders "the smaller distance from either end" -body {
    list [measure::margin_mv 1.50 1.70 1.62] [measure::margin_mv 1.58 1.90 1.62] [measure::margin_mv 1.65 1.90 1.62]
} -match values -result {80 40 -30}

test peak-to-peak-orders "peak to peak of unequal values in both orders" -body {
    list [measure::peak_to_peak_mv {1.60 1.63 1.61}] [measure::peak_to_peak_mv {1.61 1.63 1.60}]
} -match values -result {30 30}

# tester reads

test tester-reads-fall "a clean fall in the third code reads 1 1 0 0 with no pulse" -body {
    set wave [rows_wave {{0 1.62 1.62} {2.2e-3 1.62 1.62} {2.3e-3 1.62 0} {4e-3 1.62 0}}]
    measure::tester_reads $wave {1e-3 2e-3 3e-3} 4e-3
} -result {levels {1 1 0 0} pulses 0}

test tester-reads-rise "a clean rise in the same code reads 0 0 1 1" -body {
    set wave [rows_wave {{0 1.62 0} {2.2e-3 1.62 0} {2.3e-3 1.62 1.62} {4e-3 1.62 1.62}}]
    measure::tester_reads $wave {1e-3 2e-3 3e-3} 4e-3
} -result {levels {0 0 1 1} pulses 0}

test tester-reads-last "the last code is read at the wave's end" -body {
    set wave [rows_wave {{0 1.62 1.62} {3.4e-3 1.62 1.62} {3.5e-3 1.62 0} {4e-3 1.62 0}}]
    dict get [measure::tester_reads $wave {1e-3 2e-3 3e-3} 4e-3] levels
} -result {1 1 1 0}

test tester-reads-half "RSTN is read against half of VDD, not against a fixed level" -body {
    set wave [rows_wave {{0 1.2 0.7} {2.5e-3 1.2 0.7} {2.6e-3 1.6 0.7} {4e-3 1.6 0.7}}]
    measure::tester_reads $wave {1e-3 2e-3 3e-3} 4e-3
} -result {levels {1 1 0 0} pulses 0}

test tester-pulse-dip "a code that leaves RSTN high but dips it through VDD/2 and back is one pulse" -body {
    set wave [rows_wave {{0 1.62 1.62} {2.4e-3 1.62 1.62} {2.5e-3 1.62 0} {2.6e-3 1.62 1.62} {4e-3 1.62 1.62}}]
    measure::tester_reads $wave {1e-3 2e-3 3e-3} 4e-3
} -result {levels {1 1 1 1} pulses 1}

test tester-pulse-spike "a spike of a low RSTN through VDD/2 and back is one pulse" -body {
    set wave [rows_wave {{0 1.62 0} {2.4e-3 1.62 0} {2.5e-3 1.62 1.62} {2.6e-3 1.62 0} {4e-3 1.62 0}}]
    measure::tester_reads $wave {1e-3 2e-3 3e-3} 4e-3
} -result {levels {0 0 0 0} pulses 1}

test tester-pulse-shallow "a dip that stays above VDD/2 is no pulse" -body {
    set wave [rows_wave {{0 1.62 1.62} {2.4e-3 1.62 1.62} {2.5e-3 1.62 1.0} {2.6e-3 1.62 1.62} {4e-3 1.62 1.62}}]
    dict get [measure::tester_reads $wave {1e-3 2e-3 3e-3} 4e-3] pulses
} -result 0

test tester-pulse-ringing "a fall that rings back up once before it stays low is one pulse" -body {
    set wave [rows_wave {{0 1.62 1.62} {2.2e-3 1.62 1.62} {2.3e-3 1.62 0} {2.4e-3 1.62 1.62} {2.5e-3 1.62 0} {4e-3 1.62 0}}]
    measure::tester_reads $wave {1e-3 2e-3 3e-3} 4e-3
} -result {levels {1 1 0 0} pulses 1}

test tester-pulse-count "two dips in one code and one in another are three pulses" -body {
    set wave [rows_wave {
        {0 1.62 1.62} {1.2e-3 1.62 1.62} {1.3e-3 1.62 0} {1.4e-3 1.62 1.62}
        {2.2e-3 1.62 1.62} {2.3e-3 1.62 0} {2.4e-3 1.62 1.62} {2.6e-3 1.62 1.62} {2.7e-3 1.62 0} {2.8e-3 1.62 1.62}
        {4e-3 1.62 1.62}
    }]
    measure::tester_reads $wave {1e-3 2e-3 3e-3} 4e-3
} -result {levels {1 1 1 1} pulses 3}

# ngspice steps on every code change, a corner of the pins' PWL, so the tester's own runs seldom
# straddle a read; a hand-made wave does
test tester-pulse-straddle "a fall just before a read, inside a sample that spans it, is counted once" -body {
    set wave [rows_wave {{0 1.62 1.62} {1e-3 1.62 1.62} {2e-3 1.62 1.62} {3e-3 1.62 0} {4e-3 1.62 0}}]
    measure::tester_reads $wave {1e-3 2.6e-3 3.5e-3} 4e-3
} -result {levels {1 0 0 0} pulses 0}

test tester-changes-order "code changes out of order fail" -body {
    set wave [rows_wave {{0 1.62 1.62} {4e-3 1.62 1.62}}]
    measure::tester_reads $wave {1e-3 3e-3 2e-3} 4e-3
} -returnCodes error -match glob -result {*must rise*}

test tester-stop-early "a stop at the last change fails" -body {
    set wave [rows_wave {{0 1.62 1.62} {4e-3 1.62 1.62}}]
    measure::tester_reads $wave {1e-3 2e-3 3e-3} 3e-3
} -returnCodes error -match glob -result {*must rise*}

test tester-wave-short "a wave that ends before the stop fails" -body {
    set wave [rows_wave {{0 1.62 1.62} {4e-3 1.62 1.62}}]
    measure::tester_reads $wave {1e-3 2e-3 3e-3} 5e-3
} -returnCodes error -result {measure: the waveform ends at 4e-3 s, before the tester's last read at 5e-3 s}

test tester-no-changes "no code change fails" -body {
    set wave [rows_wave {{0 1.62 1.62} {4e-3 1.62 1.62}}]
    measure::tester_reads $wave {} 4e-3
} -returnCodes error -match glob -result {*no code change*}

test tester-change-garbled "a change time that is no number fails" -body {
    set wave [rows_wave {{0 1.62 1.62} {4e-3 1.62 1.62}}]
    measure::tester_reads $wave {1e-3 abc 3e-3} 4e-3
} -returnCodes error -match glob -result {*must rise*}

test tester-no-rstn "a wave without RSTN fails" -body {
    measure::tester_reads [dict create time {0 4e-3} v(vdd) {1.62 1.62}] {1e-3 2e-3 3e-3} 4e-3
} -returnCodes error -match glob -result {*v(rstn)*}

test tester-pair-boundary "codes 0 to 7 high and 8 to 15 low give the pair 7 and 8" -body {
    measure::tester_pair {1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0}
} -result {7 8}

test tester-pair-ends "the first low read marks the pair at either end" -body {
    list [measure::tester_pair {1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}] [measure::tester_pair {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0}]
} -result {{0 1} {14 15}}

test tester-pair-all-low "every code read low gives codes 0 and 1" -body {
    measure::tester_pair [lrepeat 16 0]
} -result {0 1}

test tester-pair-all-high "every code read high gives codes 14 and 15" -body {
    measure::tester_pair [lrepeat 16 1]
} -result {14 15}

test tester-pair-count "fifteen reads fail" -body {
    measure::tester_pair [lrepeat 15 1]
} -returnCodes error -result {measure: 15 tester reads, not 16}

test tester-pair-garbled "a read other than 0 or 1 fails" -body {
    measure::tester_pair {1 1 1 1 1 1 1 2 0 0 0 0 0 0 0 0}
} -returnCodes error -result {measure: tester read '2' is neither 0 nor 1}

# falling trip

# VDD holds 1.8 V to 10 us and falls 10 mV/us; RSTN meets VDD/2 at 21 us (VDD 1.69 V), comes back
# at 26 us and falls again between 30 and 31 us, through VDD/2 at 1.595 V
proc falling_wave {} {
    rows_wave {
        {0 1.8 1.8} {10e-6 1.8 1.8} {20e-6 1.7 1.7} {21e-6 1.69 0.845} {22e-6 1.68 0} {25e-6 1.65 0}
        {26e-6 1.64 1.64} {30e-6 1.6 1.6} {31e-6 1.59 0} {40e-6 1.5 0}
    }
}

test falling-level-known "RSTN falls through VDD/2 at VDD = 1.69 V" -body {
    measure::falling_level [falling_wave] 5e-6
} -match near -result {1.69 0.0001}

test falling-level-after "a later start reads the later fall" -body {
    measure::falling_level [falling_wave] 27e-6
} -match near -result {1.5950 0.0001}

test falling-level-low "RSTN already low when the fall starts fails" -body {
    measure::falling_level [falling_wave] 23e-6
} -returnCodes error -result {measure: RSTN is not high when the fall starts at 2.3e-05 s}

test falling-level-never "RSTN that never falls fails" -body {
    measure::falling_level [rows_wave {{0 1.8 1.8} {10e-6 1.8 1.8} {40e-6 1.5 1.5}}] 5e-6
} -returnCodes error -match glob -result {*never falls*}

test falling-level-late "a start after the wave's end fails" -body {
    measure::falling_level [falling_wave] 50e-6
} -returnCodes error -match glob -result {*after the waveform's end*}

test fall-error-above "a level above the trip counts at once, the allowance aside" -body {
    measure::fall_trip_error_mv 1.625 1.62 4.0
} -match near -result {5.0 0.001}

test fall-error-below "a level below the trip counts only past the allowance" -body {
    list [measure::fall_trip_error_mv 1.61 1.62 4.0] [measure::fall_trip_error_mv 1.617 1.62 4.0]
} -match values -result {6.0 -1.0}

test fall-error-sign "10 mV either side with no allowance is a 10 mV miss both ways" -body {
    list [measure::fall_trip_error_mv 1.63 1.62 0] [measure::fall_trip_error_mv 1.61 1.62 0]
} -match values -result {10.0 10.0}

test fall-error-garbled "a level that is no number fails" -body {
    measure::fall_trip_error_mv 1.6x 1.62 4.0
} -returnCodes error -result {measure: '1.6x' is not a number}

test fall-error-nan "a trip of nan fails" -body {
    measure::fall_trip_error_mv 1.61 nan 4.0
} -returnCodes error -match glob -result {*not a number*}

test fall-error-negative "a negative allowance fails" -body {
    measure::fall_trip_error_mv 1.61 1.62 -4.0
} -returnCodes error -match glob -result {*negative*}

# inputs that cannot be judged

test input-missing "a missing file fails" -body {
    measure::read_wave [file join $scratch none.txt] {v(vdd) v(rstn)}
} -returnCodes error -match glob -result {*no waveform file*}

test input-garbled "a field that is no number fails" -body {
    measure::read_wave [file join $here cases garbled.txt] {v(vdd) v(rstn)}
} -returnCodes error -match glob -result {*not a number*}

test input-no-column "a missing vector fails" -body {
    measure::read_wave [file join $here cases no_rstn.txt] {v(vdd) v(rstn)}
} -returnCodes error -match glob -result {*no column v(rstn)*}

test input-backwards "time that runs backwards fails" -body {
    measure::read_wave [file join $here cases backwards.txt] {v(vdd) v(rstn)}
} -returnCodes error -match glob -result {*backwards*}

test input-ragged "a line with an extra field fails" -body {
    measure::read_wave [file join $here cases ragged.txt] {v(vdd) v(rstn)}
} -returnCodes error -match glob -result {*fields*}

test trips-garbled "a trip that is no number fails" -body {
    measure::max_step_mv {1.40 nan 1.45}
} -returnCodes error -match glob -result {*not a number*}

test trips-short "one trip point has no step" -body {
    measure::min_step_mv {1.40}
} -returnCodes error -match glob -result {*fewer than two*}

cleanupTests
