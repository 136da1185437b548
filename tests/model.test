package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [makeDirectory model_scratch]
set exact [file join $here cases model_exact.params]
cd $root

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# model and trip bench, compiled once for every test

proc compiled {} {
    set program [file join $::scratch model_trip.vvp]
    if {![file exists $program]} {
        exec iverilog -g2012 -Wall -c model/dewtrip.f -o $program bench/model_trip.sv 2>@1
    }
    return $program
}

proc trip_run {params args} {
    exec vvp -n [compiled] +params=$params {*}$args 2>@1
}

# figures printed as "name = value", as a dict
proc figures {output} {
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc figure {output name} {
    set found [figures $output]
    if {![dict exists $found $name]} {
        error "no $name in: $output"
    }
    dict get $found $name
}

# the exact set with edits: drop NAME, set NAME TEXT, add LINE
proc variant {name edits} {
    set handle [open $::exact r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    foreach {action key text} $edits {
        switch -- $action {
            drop {
                set lines [lsearch -all -inline -not -regexp $lines "^$key\\s"]
            }
            set {
                set lines [lmap line $lines {
                    expr {[regexp "^$key\\s" $line] ? "$key $text" : $line}
                }]
            }
            add {
                lappend lines $key
            }
        }
    }
    set path [file join $::scratch $name.params]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

set window {+temp=27 +low=1.45 +high=1.55 +hold=3e-3}

# known trip points

test trip-exact "code 3 at 1.500 V with zero delays" -body {
    figure [trip_run $exact +codes=3 {*}$window] model_trip_c3
} -match near -result {1.5 0.0001}

test trip-two-codes "codes in the order given, each at its own trip" -body {
    set output [trip_run $exact +codes=15,3 +temp=27 +low=1.40 +high=1.90 +hold=3e-3]
    list [regexp -all -line {^model_trip_c} $output] \
        [expr {abs([figure $output model_trip_c15] - 1.842) < 1e-4}] \
        [expr {abs([figure $output model_trip_c3] - 1.5) < 1e-4}] \
        [expr {[string first model_trip_c15 $output] < [string first model_trip_c3 $output]}]
} -result {2 1 1 1}

# vsel bows up 0.5 V per V squared about 1.62 V: 0.5 x^2 - 0.16 x - 0.0192 = 0 gives x = -0.092982
test trip-bow "code 3 with the chain's bow, 27 mV above the straight chain's trip" -body {
    figure [trip_run [variant bow {set bow_c0 0.5}] +codes=3 +temp=27 +low=1.45 +high=1.60 +hold=3e-3] model_trip_c3
} -match near -result {1.527018 0.0001}

# the slope's temperature term alone: at 77 C the gain 1 / (0.2005 - 0.045) takes the trip from
# 1.485378 V to 1.481049 V
test trip-slope-temperature "a slope that grows with temperature takes the trip further from the level" -body {
    set straight [figure [trip_run $exact +codes=3 +temp=77 +low=1.40 +high=1.60 +hold=3e-3] model_trip_c3]
    set steeper [figure [trip_run [variant steeper {set slope_c1 1e-4}] +codes=3 +temp=77 +low=1.40 +high=1.60 +hold=3e-3] model_trip_c3]
    expr {$steeper - $straight}
} -match near -result {-0.004329 0.0001}

test trip-hot "code 3 at 77 C, every temperature term in" -body {
    figure [trip_run $exact +codes=3 +temp=77 +low=1.45 +high=1.55 +hold=3e-3] model_trip_c3
} -match near -result {1.485378 0.0001}

test trip-cold "code 3 at 0 C, the settle time 4.5 ms" -body {
    figure [trip_run $exact +codes=3 +temp=0 +low=1.45 +high=1.55 +hold=6e-3] model_trip_c3
} -match near -result {1.513840 0.0001}

# response delays at 0.1 mV/us

test delay-rise-edge "a 20 us rising delay lifts the rising crossing by 2 mV" -body {
    figure [trip_run [variant rise {set delay_rise 20e-6}] +codes=3 {*}$window +edges] model_rise_c3
} -match near -result {1.502 0.0001}

test delay-rise-other-edge "the falling crossing stays" -body {
    figure [trip_run [variant rise {set delay_rise 20e-6}] +codes=3 {*}$window +edges] model_fall_c3
} -match near -result {1.500 0.0001}

test delay-rise-mean "the trip moves by half of it" -body {
    figure [trip_run [variant rise {set delay_rise 20e-6}] +codes=3 {*}$window] model_trip_c3
} -match near -result {1.501 0.0001}

test delay-fall-mean "a 20 us falling delay lowers the falling crossing by 2 mV and the trip by 1 mV" -body {
    set output [trip_run [variant fall {set delay_fall 20e-6}] +codes=3 {*}$window +edges]
    list [format %.4f [figure $output model_rise_c3]] [format %.4f [figure $output model_fall_c3]] [format %.4f [figure $output model_trip_c3]]
} -result {1.5000 1.4980 1.4990}

test delay-both "unequal delays give rise +2 mV, fall -1 mV" -body {
    set output [trip_run [variant both {set delay_rise 20e-6 set delay_fall 10e-6}] +codes=3 {*}$window +edges]
    list [format %.4f [figure $output model_rise_c3]] [format %.4f [figure $output model_fall_c3]] [format %.4f [figure $output model_trip_c3]]
} -result {1.5020 1.4990 1.5005}

# windows that miss

test window-below "a foot above the trip fails" -body {
    trip_run $exact +codes=3 +temp=27 +low=1.51 +high=1.55 +hold=3e-3
} -returnCodes error -match glob -result {*RSTN is high at the window's foot*}

test window-above "a top below the trip fails" -body {
    trip_run $exact +codes=3 +temp=27 +low=1.40 +high=1.49 +hold=3e-3
} -returnCodes error -match glob -result {*never rose*}

test hold-short "a hold shorter than the settle time fails" -body {
    trip_run $exact +codes=3 +temp=27 +low=1.45 +high=1.55 +hold=0.5e-3
} -returnCodes error -match glob -result {*settled flag is still low*}

test window-under-detector "a foot below the detector's rise fails" -body {
    trip_run $exact +codes=3 +temp=27 +low=0.95 +high=1.55 +hold=3e-3
} -returnCodes error -match glob -result {*foot 0.95 V lies below the detector's rise*}

# inputs that cannot be used

test params-missing-file "a missing parameter file fails" -body {
    trip_run [file join $scratch none.params] +codes=3 {*}$window
} -returnCodes error -match glob -result {*cannot read the parameter file*}

test params-missing-name "a missing name fails" -body {
    trip_run [variant no_slope {drop slope_c0 {}}] +codes=3 {*}$window
} -returnCodes error -match glob -result {*gives no value for slope_c0*}

test params-missing-ratio "a missing ratio fails" -body {
    trip_run [variant no_ratio {drop ratio15 {}}] +codes=3 {*}$window
} -returnCodes error -match glob -result {*gives no value for ratio15*}

test params-repeated "a repeated name fails" -body {
    trip_run [variant repeated {add {offset_c0 0.02} {}}] +codes=3 {*}$window
} -returnCodes error -match glob -result {*repeats offset_c0*}

test params-garbled "a value that is not a number fails" -body {
    trip_run [variant garbled {set divider_c0 0.2x}] +codes=3 {*}$window
} -returnCodes error -match glob -result {*divider_c0 is '0.2x', not a number*}

test params-infinite "a value beyond the real range fails" -body {
    trip_run [variant infinite {set level 1e400}] +codes=3 {*}$window
} -returnCodes error -match glob -result {*not a number*}

test params-unknown "an unknown name fails" -body {
    trip_run [variant unknown {add {ratio16 0.705} {}}] +codes=3 {*}$window
} -returnCodes error -match glob -result {*unknown name ratio16*}

test params-extra-field "a third field on a line fails" -body {
    trip_run [variant extra {set slope_c0 {0.04 0.05}}] +codes=3 {*}$window
} -returnCodes error -match glob -result {*not a name and a value*}

test params-none "no parameter file given fails" -body {
    exec vvp -n [compiled] +codes=3 {*}$window 2>@1
} -returnCodes error -match glob -result {*no parameter file*}

test compile-coarse "a model compiled without the 1 ps precision stops" -body {
    set program [file join $::scratch coarse.vvp]
    exec iverilog -g2012 -Wall -o $program rtl/dewtrip_decoder.sv model/dewtrip.sv bench/model_trip.sv 2>@1
    exec vvp -n $program +params=$exact +codes=3 {*}$window 2>@1
} -returnCodes error -match glob -result {*time precision is coarser than 1 ps*}

test args-code "a code outside 0 to 15 fails" -body {
    trip_run $exact +codes=3,16 {*}$window
} -returnCodes error -match glob -result {*code '16'*}

test args-garbled "a window that is not a number fails" -body {
    trip_run $exact +codes=3 +temp=27 +low=1.45 +high=1.55V +hold=3e-3
} -returnCodes error -match glob -result {*+high=1.55V is not a number*}

cleanupTests
