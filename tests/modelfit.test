package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench model.tcl]
set scratch [makeDirectory modelfit_scratch]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

customMatch values {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {abs($got - $want) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}}}

# chain figures of a known law, as the chain run prints them at its three levels
proc known_chain {temp} {
    set dT [expr {$temp - 27.0}]
    set vref [expr {0.52 - 1e-4 * $dT + 2e-7 * $dT * $dT}]
    set vrefbuf [expr {$vref - 0.048 - 5e-5 * $dT}]
    set chain [dict create]
    foreach index {0 1 2} supply {1.4 1.62 1.9} {
        set at _l$index
        set x [expr {$supply - 1.62}]
        dict set chain vdd$at $supply
        dict set chain vref$at $vref
        dict set chain vrefbuf$at $vrefbuf
        dict set chain vrefcopy$at 0.49
        for {set k 0} {$k < 16} {incr k} {
            set tap [expr {(0.63 + 0.012 * $k) * $vrefbuf}]
            dict set chain tap$k$at $tap
            dict set chain dup$k$at [expr {0.95 * $tap + 0.002 - 3e-5 * $dT}]
        }

        # the selected column sits 4 mV above its line at 1.62 V; vsel rises 20 mV per V with a bow
        # of 0.3 V per V squared, plus 1 mV per V at 70 C
        set slope [expr {0.02 + 1e-3 * $dT / 43.0}]
        set line8 [expr {0.95 * (0.63 + 0.012 * 8) * $vrefbuf + 0.002 - 3e-5 * $dT}]
        set vsel [expr {$line8 + 0.004 + $slope * $x + 0.3 * $x * $x}]
        dict set chain vsel$at $vsel
        if {$index == 1} {
            dict set chain dup8$at $vsel
        }

        # the divider bows 1 mV per V above its ratio of a fifth
        dict set chain vdiv$at [expr {0.2 * $supply + 0.001 * $x}]
    }
    dict set chain gfok_rise_v 1.1
    dict set chain certified_fall_v 0.95
    dict set chain gfok_rise_t 0.7e-3
    dict set chain vrefok_rise_t [expr {0.7e-3 + 1e-3 * exp((27.0 - $temp) / 20.0)}]
    dict set chain stop_rise_t [expr {0.7e-3 + 0.5e-3 * exp((27.0 - $temp) / 20.0)}]
    return $chain
}

proc known_parameters {} {
    set chains [lmap temp {0 27 70} {known_chain $temp}]
    set comparators [lmap temp {0 27 70} {dict create offset [expr {-1e-3 + 1e-5 * ($temp - 27)}] delay_rise 2e-5 delay_fall 1e-5}]
    model::parameters $chains $comparators 27
}

# fits

test fit3-known "coefficients of 1 + 2 dT + 3 dT^2 back from three temperatures" -body {
    model::fit3 {0 27 70} [lmap t {0 27 70} {expr {1 + 2 * ($t - 27) + 3 * ($t - 27) ** 2}}] 27
} -match values -result {1 2 3}

test fit3-order "the same coefficients from the points in another order" -body {
    model::fit3 {70 0 27} [lmap t {70 0 27} {expr {1 + 2 * ($t - 27) + 3 * ($t - 27) ** 2}}] 27
} -match values -result {1 2 3}

test fit3-count "two points are not a quadratic" -body {
    model::fit3 {0 27} {1 2} 27
} -returnCodes error -match glob -result "*three points*"

test line-known "gain and intercept of y = 2x - 1" -body {
    model::line {{0 -1} {1 1} {3 5}}
} -match values -result {2 -1}

test line-sign "a falling line keeps its sign" -body {
    lindex [model::line {{0 1} {1 0.5} {2 0}}] 0
} -match near -result {-0.5 1e-12}

# parameters from block figures

test parameters-reference "reference law at 27 C and its slope" -body {
    set parameters [known_parameters]
    list [dict get $parameters vref_c0] [dict get $parameters vref_c1] [dict get $parameters vref_c2]
} -match values -result {0.52 -1e-4 2e-7}

test parameters-column "column gain and offset from the unselected columns" -body {
    set parameters [known_parameters]
    list [dict get $parameters column_gain] [dict get $parameters column_c0] [dict get $parameters column_c1]
} -match values -result {0.95 0.002 -3e-5}

test parameters-lift "the selected column's lift above its line" -body {
    dict get [known_parameters] lift_c0
} -match near -result {0.004 1e-9}

test parameters-slope "chain slope less the divider's bow, at 27 C and its temperature term" -body {
    set parameters [known_parameters]
    list [dict get $parameters slope_c0] [dict get $parameters slope_c1] [dict get $parameters bow_c0]
} -match values -result [list 0.019 [expr {1e-3 / 43.0}] 0.3]

test parameters-level "the chain's middle level" -body {
    dict get [known_parameters] level
} -match near -result {1.62 1e-12}

test parameters-temperature "a run at 70 C takes its untempered figures from the 70 C block runs" -body {
    set chains [lmap temp {0 27 70} {known_chain $temp}]
    set comparators [lmap temp {0 27 70} {dict create offset 0 delay_rise [expr {1e-5 + 1e-7 * $temp}] delay_fall 1e-5}]
    dict get [model::parameters $chains $comparators 70] delay_rise
} -match near -result {1.7e-5 1e-12}

test parameters-stray-temperature "a run at a temperature without block runs fails" -body {
    set chains [lmap temp {0 27 70} {known_chain $temp}]
    set comparators [lrepeat 3 [dict create offset 0 delay_rise 1e-5 delay_fall 1e-5]]
    model::parameters $chains $comparators 85
} -returnCodes error -match glob -result "*85 C*"

test parameters-ratio "tap ratios against vrefbuf" -body {
    set parameters [known_parameters]
    list [dict get $parameters ratio0] [dict get $parameters ratio15]
} -match values -result {0.63 0.81}

test parameters-settle "settling time law from its logarithm, in ms" -body {
    set parameters [known_parameters]
    list [expr {[dict get $parameters settle_27] * 1e3}] [dict get $parameters settle_kelvin]
} -match values -result {1 20}

test parameters-settle-stop "the precharge's stop decides the settling time where it rises after the settled flag" -body {
    set chains [lmap temp {0 27 70} {
        set chain [known_chain $temp]
        dict set chain stop_rise_t [expr {0.7e-3 + 2e-3 * exp((27.0 - $temp) / 30.0)}]
    }]
    set comparators [lmap temp {0 27 70} {dict create offset -1e-3 delay_rise 2e-5 delay_fall 1e-5}]
    set parameters [model::parameters $chains $comparators 27]
    list [expr {[dict get $parameters settle_27] * 1e3}] [dict get $parameters settle_kelvin]
} -match values -result {2 30}

test parameters-delays "rise and fall delays keep their sides" -body {
    set parameters [known_parameters]
    list [dict get $parameters delay_rise] [dict get $parameters delay_fall]
} -match values -result {2e-5 1e-5}

test parameters-missing "a chain without a tap fails" -body {
    set chains [lmap temp {0 27 70} {dict remove [known_chain $temp] tap3_l1}]
    set comparators [lrepeat 3 [dict create offset 0 delay_rise 1e-5 delay_fall 1e-5]]
    model::parameters $chains $comparators 27
} -returnCodes error -match glob -result *

# comparator response

test response-known "offset from the triangle, delays from the ramps" -body {
    # offset -1 mV; rising input passes it 22.5 us after its start, falling one 0.55 us after
    set found [dict create slow_up 0.001 slow_down -0.003 rise_t [expr {1e-3 + 22.5e-6 + 20e-6}] fall_t [expr {2e-3 + 0.55e-6 + 8e-6}]]
    set result [model::response $found 0.01 1e-3 2e-3]
    list [dict get $result offset] [dict get $result delay_rise] [dict get $result delay_fall]
} -match values -result {-0.001 20e-6 8e-6}

test response-early "an answer before the crossing fails" -body {
    set found [dict create slow_up 0.001 slow_down -0.003 rise_t 1.01e-3 fall_t 2.01e-3]
    model::response $found 0.01 1e-3 2e-3
} -returnCodes error -match glob -result "*answers before*"

# ngspice output

test figures-parse "name = value lines, other lines left out" -body {
    set found [model::figures "Circuit: x\nvref_low            =  5.200172e-01\nnote = garbled\n  vsel_high = 3.3e-01\n"]
    list [dict get $found vref_low] [dict get $found vsel_high] [dict exists $found note]
} -result {5.200172e-01 3.3e-01 0}

test figures-missing "a figure that was not printed fails" -body {
    model::need [model::figures "vref_low = 0.52\n"] {vref_low vsel_low} "the chain"
} -returnCodes error -result "model: the chain printed no vsel_low"

# chain netlist

test chain-subckt "the top without its output stage" -body {
    set text [model::chain_subckt]
    list [regexp {\nxoutput } $text] [regexp {\nxcomparator } $text] [regexp {^\.subckt dewtrip_chain } $text]
} -result {0 1 1}

# the model's trips in Icarus

test model-trips-known "code 3 of the exact set at 1.500 V" -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $scratch
} -body {
    set parameters [dict create detector_rise 1.0 settle_27 1e-3 settle_kelvin 20]
    dict get [model::model_trips [file join $here cases model_exact.params] $parameters {3} 27 2e-3] 3
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -match near -result {1.5 0.0005}

test model-trips-missing "a missing parameter file fails" -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $scratch
} -body {
    set parameters [dict create detector_rise 1.0 settle_27 1e-3 settle_kelvin 20]
    model::model_trips [file join $scratch none.params] $parameters {3} 27 2e-3
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -returnCodes error -match glob -result "model: vvp failed*"

cleanupTests
