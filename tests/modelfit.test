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

# chain figures of a known law, as the chain run prints them
proc known_chain {temp} {
    set dT [expr {$temp - 27.0}]
    set vref [expr {0.52 - 1e-4 * $dT + 2e-7 * $dT * $dT}]
    set vrefbuf [expr {$vref - 0.048 - 5e-5 * $dT}]
    set chain [dict create vref_low $vref vrefbuf_low $vrefbuf vrefcopy_low 0.49 vdd_low 1.62 vdd_high 1.8]
    for {set k 0} {$k < 16} {incr k} {
        set tap [expr {(0.63 + 0.012 * $k) * $vrefbuf}]
        dict set chain tap${k}_low $tap
        dict set chain dup${k}_low [expr {0.95 * $tap + 0.002 - 3e-5 * $dT}]
    }

    # the selected column sits 4 mV above its line, and vsel rises 20 mV per V
    set vsel [expr {[dict get $chain dup8_low] + 0.004}]
    dict set chain dup8_low $vsel
    dict set chain vsel_low $vsel
    dict set chain vsel_high [expr {$vsel + 0.02 * 0.18}]

    # the divider bows 1 mV per V above its ratio of a fifth
    dict set chain vdiv_low [expr {1.62 * 0.2}]
    dict set chain vdiv_high [expr {1.8 * 0.2 + 0.001 * 0.18}]
    dict set chain gfok_rise_v 1.1
    dict set chain gfok_fall_v 0.95
    dict set chain gfok_rise_t 0.7e-3
    dict set chain vrefok_rise_t [expr {0.7e-3 + 1e-3 * exp((27.0 - $temp) / 20.0)}]
    return $chain
}

proc known_parameters {} {
    set chains [lmap temp {0 27 70} {known_chain $temp}]
    set comparators [lmap temp {0 27 70} {dict create offset [expr {-1e-3 + 1e-5 * ($temp - 27)}] delay_rise 2e-5 delay_fall 1e-5}]
    model::parameters $chains $comparators
}

# fits

test quadratic-known "coefficients of 1 + 2 dT + 3 dT^2 back from three temperatures" -body {
    model::quadratic {0 27 70} [lmap t {0 27 70} {expr {1 + 2 * ($t - 27) + 3 * ($t - 27) ** 2}}]
} -match values -result {1 2 3}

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

test parameters-slope "chain slope less the divider's bow" -body {
    dict get [known_parameters] slope
} -match near -result {0.019 1e-9}

test parameters-ratio "tap ratios against vrefbuf" -body {
    set parameters [known_parameters]
    list [dict get $parameters ratio0] [dict get $parameters ratio15]
} -match values -result {0.63 0.81}

test parameters-settle "settling time law from its logarithm" -body {
    set parameters [known_parameters]
    list [dict get $parameters settle_27] [dict get $parameters settle_kelvin]
} -match values -result {1e-3 20}

test parameters-delays "rise and fall delays keep their sides" -body {
    set parameters [known_parameters]
    list [dict get $parameters delay_rise] [dict get $parameters delay_fall]
} -match values -result {2e-5 1e-5}

test parameters-missing "a chain without a tap fails" -body {
    set chains [lmap temp {0 27 70} {dict remove [known_chain $temp] tap3_low}]
    set comparators [lrepeat 3 [dict create offset 0 delay_rise 1e-5 delay_fall 1e-5]]
    model::parameters $chains $comparators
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
