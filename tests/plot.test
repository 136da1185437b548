package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plot.tcl]
source [file join $here cases waves.tcl]
set scratch [makeDirectory plot_scratch]
set cases [file join $here cases plot]
set bad [file join $here cases plot_bad]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# each value within 0.001 of its expected value
customMatch values {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {abs($got - $want) > 0.001} {
            return 0
        }
    }
    return 1
}}}

proc bench_runs {bench} {
    lmap run [plot::runs [list $::cases]] {
        if {[dict get $run bench] ne $bench} continue
        list [file tail [dict get $run folder]] [dict get $run corner] [dict get $run temp] [dict get $run nominal]
    }
}

proc folder_of {run} {
    file tail [dict get $run folder]
}

# run folders

test runs-trim "corner and temperature from each header, bench from the folder above" -body {
    lsort -index 0 [bench_runs trim]
} -result {{ss_cold ss_cold 0.0 1} {ss_cold_temp_27.0 ss_cold 27.0 1} {tt tt 27.0 1} {tt_temp_27 tt 27.0 1}}

test runs-sample "a mismatch sample is not nominal" -body {
    bench_runs range
} -result {{tt_sample_3 tt 27.0 0}}

test runs-one-folder "a bench's run folder given alone" -body {
    lmap run [plot::runs [list [file join $cases spec fall tt]]] {list [dict get $run bench] [dict get $run corner]}
} -result {{fall tt}}

test select-temperature "the 27 C trim at ss_cold, whichever order the runs come in" -body {
    set runs [plot::runs [list $cases]]
    list [folder_of [plot::select $runs trim ss_cold 27]] [folder_of [plot::select [lreverse $runs] trim ss_cold 27]] \
        [folder_of [plot::select $runs trim ss_cold 0]] [folder_of [plot::select [lreverse $runs] trim ss_cold 0]]
} -result {ss_cold_temp_27.0 ss_cold_temp_27.0 ss_cold ss_cold}

test select-plain "the plain point where two points give the same conditions, in either order" -body {
    set runs [plot::runs [list $cases]]
    list [folder_of [plot::select $runs trim tt 27]] [folder_of [plot::select [lreverse $runs] trim tt 27]]
} -result {tt tt}

test select-file "the 1 ms ramp by its waveform, not the 10 us one" -body {
    folder_of [plot::select [plot::runs [list $cases]] ramp tt "" ramp_c*_1000us.txt]
} -result tt_ramp_us_1000.0

test select-none "no run at a corner is an empty answer" -body {
    plot::select [plot::runs [list $cases]] drift ss_cold
} -result {}

test select-sample-left-out "a mismatch sample is never chosen" -body {
    plot::select [plot::runs [list $cases]] range tt
} -result {}

test select-twice "the same run found twice is an error" -body {
    plot::select [plot::runs [list $cases $cases]] trim tt 27
} -returnCodes error -match glob -result {plot: 2 runs of trim at 'tt' match*}

# figures

test trim-known "sixteen trips in code order" -body {
    plot::trim_trips [plot::figures [file join $cases spec trim tt]]
} -match values -result {1.400 1.428 1.456 1.484 1.512 1.540 1.568 1.596 1.624 1.652 1.680 1.708 1.736 1.764 1.792 1.820}

test trim-corner "the 27 C run at ss_cold, not the 0 C one" -body {
    set run [plot::select [plot::runs [list $cases]] trim ss_cold 27]
    set trips [plot::trim_trips [plot::figures [dict get $run folder]]]
    list [lindex $trips 0] [lindex $trips end]
} -match values -result {1.26 1.635}

test drift-known "trips at 0, 27 and 70 C with the chosen code" -body {
    set figures [plot::figures [file join $cases spec drift tt]]
    list {*}[plot::drift_trips $figures] [plot::figure $figures best_code]
} -match values -result {0 1.65 27 1.624 70 1.59 8}

test figure-note-lines "note lines beside the figures are passed over" -body {
    plot::figure [plot::figures [file join $cases spec ramp tt_ramp_us_10.0]] trip_v
} -result 1.6093

test figure-missing "a figure that was not printed fails" -body {
    plot::figure [plot::figures [file join $bad figures spec drift tt]] trip_t70
} -returnCodes error -match glob -result {*prints no trip_t70}

test figure-garbled "a figure printed as no number fails" -body {
    plot::figure [plot::figures [file join $bad figures spec drift tt]] trip_t27
} -returnCodes error -match glob -result {*prints trip_t27 as 'abc', not a number}

test figure-twice "a figure printed twice with two values fails" -body {
    plot::figure [plot::figures [file join $bad figures spec drift tt]] best_code
} -returnCodes error -match glob -result {*prints best_code twice, as 8 and 9}

test figure-no-log "a run folder without its log fails" -body {
    plot::figures [file join $bad no_log spec fall tt]
} -returnCodes error -match glob -result {*holds neither command.log nor run.log}

# headers and folders that cannot be read

test header-no-temp "a header without .temp fails" -body {
    plot::runs [list [file join $bad no_temp]]
} -returnCodes error -match glob -result {*has no .temp line}

test header-no-corner "a header that does not begin with its corner fails" -body {
    plot::runs [list [file join $bad no_corner]]
} -returnCodes error -match glob -result {*does not begin with its corner*}

test folder-missing "a folder that does not exist fails" -body {
    plot::runs [list [file join $scratch none]]
} -returnCodes error -match glob -result {plot: no folder *}

test folder-empty "a folder with no run folder in it fails" -body {
    plot::runs [list [makeDirectory plot_empty]]
} -returnCodes error -match glob -result {plot: no run folder*}

test wave-missing "a run folder without its waveform fails" -body {
    plot::wave_file [file join $bad no_log spec fall tt] fall_c*_1.8v_1.5v.txt
} -returnCodes error -match glob -result {plot: no waveform*}

test wave-garbled "a waveform with a field that is no number fails" -body {
    measure::read_wave [file join $here cases garbled.txt] {v(vdd) v(rstn)}
} -returnCodes error -match glob -result {*not a number*}

# windows on the waveforms

# VDD ramps to 1.98 V in 1 ms and holds; RSTN follows VDD from the given time, rising over 10 us
proc late_ramp {path release} {
    set rows {}
    foreach ms {0 0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0 6.0} {
        set t [expr {$ms * 1e-3}]
        set vdd [expr {min(1.98, 1.98 * $t / 1e-3)}]
        set rstn [expr {$vdd * min(max(($t - $release) / 10e-6, 0.0), 1.0)}]
        lappend rows [list $t $vdd $rstn]
    }
    measure::read_wave [wave::write $path $rows] {v(vdd) v(rstn)}
}

test ramp-window-late "a release at 3 ms is shown to one ramp length past it, in ms" -body {
    set rows [plot::ramp_rows [late_ramp [file join $scratch late.txt] 2.999e-3]]
    list [lindex $rows 0 0] [lindex $rows end 0] [llength $rows]
} -match values -result {0 4.0 9}

test ramp-window-early "an early release is shown for 2 ms" -body {
    set rows [plot::ramp_rows [late_ramp [file join $scratch early.txt] 0.499e-3]]
    list [lindex $rows end 0] [lindex $rows end 1]
} -match values -result {2.0 1.98}

test ramp-window-none "a ramp that never releases is shown whole" -body {
    lindex [plot::ramp_rows [late_ramp [file join $scratch never.txt] 1.0]] end 0
} -match values -result 6.0

# VDD rises through the trip at 0.9 ms on the way up, then falls from 1.8 V at 2 ms at 0.1 V/us,
# through 1.62 V at 2.0018 ms; RSTN follows VDD and drops at 2.0123 ms
proc fall_wave {path} {
    set rows {}
    for {set us 0} {$us <= 2200} {incr us} {
        set t [expr {$us * 1e-6}]
        if {$t <= 1e-3} {
            set vdd [expr {1.8 * $t / 1e-3}]
        } elseif {$t <= 2e-3} {
            set vdd 1.8
        } else {
            set vdd [expr {max(1.5, 1.8 - 1e5 * ($t - 2e-3))}]
        }
        set rstn [expr {$us >= 950 && $us <= 2012 ? $vdd : 0.0}]
        lappend rows [list $t $vdd $rstn]
    }
    measure::read_wave [wave::write $path $rows] {v(vdd) v(rstn)}
}

test fall-window "from 20 us before the falling crossing to 80 us after it, in us" -body {
    set rows [plot::fall_rows [fall_wave [file join $scratch fall.txt]] 1.62]
    list {*}[lindex $rows 0] {*}[lindex $rows end]
} -match values -result {-19.8 1.8 1.8 79.2 1.5 0}

proc nearest_origin {rows} {
    lrange [lindex [lsort -real -index 0 [lmap row $rows {list [expr {abs([lindex $row 0])}] {*}$row}]] 0] 1 2
}

test fall-window-origin "the sample after the origin lies 20 mV below the trip, for either trip" -body {
    set wave [fall_wave [file join $scratch fall.txt]]
    list {*}[nearest_origin [plot::fall_rows $wave 1.62]] {*}[nearest_origin [plot::fall_rows $wave 1.52]]
} -match values -result {0.2 1.60 0.2 1.50}

test fall-window-no-crossing "a trip below the whole fall fails" -body {
    plot::fall_rows [fall_wave [file join $scratch fall.txt]] 1.4
} -returnCodes error -match glob -result {*never falls through*}

cleanupTests
