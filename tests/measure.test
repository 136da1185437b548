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
