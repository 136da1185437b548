package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench supply_slope.tcl]
set wave_path [file join $here cases supply_slope_wave.txt]
set garbled_path [file join $here cases supply_slope_garbled.txt]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

customMatch pairs {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {abs($got - $want) > 1e-6} {
            return 0
        }
    }
    return 1
}}}

# readings at a hold's end

set times {0 0.25 0.5 0.75 1.0}
set values {0.330 0.331 0.332 0.333 0.334}

test settled-value "interpolated value at the hold's end" -body {
    dict get [slope::settled $times $values 0.9 0.5] value
} -match near -result {0.3336 1e-9}

test settled-drift "rise over the span before the end, sign kept" -body {
    dict get [slope::settled $times $values 1.0 0.6] drift
} -match near -result {0.0024 1e-9}

test settled-falling "a falling node drifts negative" -body {
    dict get [slope::settled $times [lreverse $values] 1.0 0.6] drift
} -match near -result {-0.0024 1e-9}

test settled-past-end "a hold ending after the waveform" -body {
    slope::settled $times $values 1.5 0.6
} -returnCodes error -match glob -result "*after the waveform's end*"

test settled-before-start "a span reaching before the waveform" -body {
    slope::settled $times $values 0.5 0.75
} -returnCodes error -match glob -result "*starts before the waveform*"

test settled-few-samples "a span holding one sample" -body {
    slope::settled $times $values 1.0 0.3
} -returnCodes error -match glob -result "*only 1 samples*"

test settled-lengths "times and values of different lengths" -body {
    slope::settled $times [lrange $values 1 end] 1.0 0.6
} -returnCodes error -match glob -result "*5 times against 4 values*"

test settled-span "a span of no length" -body {
    slope::settled $times $values 1.0 0
} -returnCodes error -match glob -result "*positive length*"

# slopes

test slope-up "3.6 mV over 0.36 V is 10 mV/V" -body {
    slope::mv_per_v 0.3300 0.3336 1.62 1.98
} -match near -result {10.0 1e-6}

test slope-down "falling back by the same is also 10 mV/V" -body {
    slope::mv_per_v 0.3336 0.3300 1.98 1.62
} -match near -result {10.0 1e-6}

test slope-against "a node falling as VDD rises is negative" -body {
    slope::mv_per_v 0.3336 0.3300 1.62 1.98
} -match near -result {-10.0 1e-6}

test slope-no-step "VDD that did not move" -body {
    slope::mv_per_v 0.3300 0.3336 1.62 1.621
} -returnCodes error -match glob -result "*too little for a slope*"

test slope-garbled "a reading that is not a number" -body {
    slope::mv_per_v 0.3300 abc 1.62 1.98
} -returnCodes error -match glob -result "*'abc' is not a number*"

test steps-pair "up and down from three readings" -body {
    slope::steps {0.3300 0.3336 0.3309} {1.62 1.98 1.62}
} -match pairs -result {10.0 7.5}

test steps-count "two readings are not enough" -body {
    slope::steps {0.3300 0.3336} {1.62 1.98}
} -returnCodes error -match glob -result "*three readings needed*"

test larger-negative "the larger magnitude keeps its sign" -body {
    slope::larger {10.2 -12.1 3.0}
} -result -12.1

test larger-positive "a smaller negative loses" -body {
    slope::larger {12.1 -10.2}
} -result 12.1

test larger-empty "no figures" -body {
    slope::larger {}
} -returnCodes error -match glob -result "*no figures*"

test larger-garbled "a figure that is not a number" -body {
    slope::larger {10.2 nan}
} -returnCodes error -match glob -result "*'nan' is not a number*"

# a hand-written run: three holds ending at 4, 7 and 10 ms

test wave-slopes "up and down steps read from a waveform" -body {
    set wave [measure::read_wave $wave_path {v(vdd) v(xdut.vsel)}]
    set read [slope::readings $wave {vdd vsel} {4e-3 7e-3 10e-3} 2.5e-3]
    slope::steps [lindex [dict get $read vsel] 0] [lindex [dict get $read vdd] 0]
} -match pairs -result {10.0 9.722222}

test wave-drift "the first hold's drift over its last 2.5 ms" -body {
    set wave [measure::read_wave $wave_path {v(vdd) v(xdut.vsel)}]
    set read [slope::readings $wave {vsel} {4e-3 7e-3 10e-3} 2.5e-3]
    lindex [dict get $read vsel] 1 0
} -match near -result {0.0006 1e-9}

test wave-missing-node "a node that the run did not save" -body {
    set wave [measure::read_wave $wave_path {v(vdd) v(xdut.vsel)}]
    slope::readings $wave {vsel dup8} {4e-3 7e-3 10e-3} 2.5e-3
} -returnCodes error -match glob -result "*no v(xdut.dup8)*"

test wave-garbled "a waveform holding nan" -body {
    measure::read_wave $garbled_path {v(vdd) v(xdut.vsel)}
} -returnCodes error -match glob -result "*v(xdut.vsel) is 'nan'*"

# hold lengths and the supply

test settle-tt "the chain's settling time at tt and 27 C" -setup {
    set ::env(SIGNOFF_PROCESS) tt
} -body {
    search::settled 27
} -match near -result {0.1 1e-12}

test settle-ss-cold "fifteen times longer at 0 C than at 27 C" -setup {
    set ::env(SIGNOFF_PROCESS) ss
} -body {
    list [search::settled 0] [search::settled 27]
} -match pairs -result {30.0 2.0}

test settle-unknown "a process without a settling time" -setup {
    set ::env(SIGNOFF_PROCESS) nokit
} -body {
    search::settled 27
} -returnCodes error -match glob -result "*no settling time*"

test supply-ends "hold ends after the ramp and each 5 us step" -body {
    lindex [slope::supply 0.1 0.02] 1
} -match pairs -result {0.101 0.121005 0.14101}

test supply-levels "1.62 V, 1.98 V and back" -body {
    set points [lindex [slope::supply 0.1 0.02] 0]
    lmap {t v} $points {set v}
} -result {0 1.62 1.62 1.98 1.98 1.62 1.62}

cleanupTests
