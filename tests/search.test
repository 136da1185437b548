package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench search.tcl]

# a stand-in for the simulated trip: given trip points a code, and a count of calls
proc fake_trips {values} {
    set ::asked {}
    set ::values $values
    proc ::search::trip {code temp} {
        lappend ::asked $code
        lindex $::values $code
    }
    proc ::search::rough {code temp} {
        lappend ::asked $code
        lindex $::values $code
    }
}

proc linear {first step} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$first + $step * $code}}
}

# shared chosen code: a project folder of its own, a header and a cell netlist as signoff writes them

proc shared_setup {name} {
    set folder [makeDirectory shared_$name]
    file delete -force [file join $folder build]
    set ::shared_back [pwd]
    cd $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle "* tt bottom=0.5"
    puts $handle ".option seed=1"
    puts $handle ".param vdd=1.8"
    puts $handle ".param bottom=0.5"
    close $handle
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    puts $handle "* The cells of bench $name"
    puts $handle "xcell a b dummy"
    close $handle
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_BOTTOM) 0.5
    set ::shared_runs 0
}

proc shared_cleanup {} {
    cd $::shared_back
    unset -nocomplain ::env(SIGNOFF_BOTTOM)
}

test best-linear "nearest code on an even ladder" -setup {
    fake_trips [linear 1.40 0.03]
} -body {
    search::best_code 1.62 27
} -result 7

test best-upper-neighbour "the upper code when it is nearer" -setup {
    fake_trips [linear 1.40 0.03]
} -body {
    search::best_code 1.634 27
} -result 8

test best-bent "a bent ladder still brackets the target" -setup {
    fake_trips {1.40 1.41 1.42 1.43 1.44 1.45 1.46 1.47 1.48 1.49 1.50 1.60 1.61 1.635 1.70 1.80}
} -body {
    search::best_code 1.62 27
} -result 12

test best-below-range "a target under code 0 gives code 0" -setup {
    fake_trips [linear 1.70 0.03]
} -body {
    search::best_code 1.62 27
} -result 0

test best-above-range "a target over code 15 gives code 15" -setup {
    fake_trips [linear 1.00 0.03]
} -body {
    search::best_code 1.62 27
} -result 15

test best-few-trips "an even ladder needs four trips" -setup {
    fake_trips [linear 1.40 0.03]
} -body {
    search::best_code 1.62 27
    llength [lsort -unique $::asked]
} -result 4

test ties-code-5 "code 5 ties bits 0 and 2 to vdd" -body {
    search::code_ties 5
} -result "rcode0 code0 vdd 10k\nrcode1 code1 0 10k\nrcode2 code2 vdd 10k\nrcode3 code3 0 10k"

test ties-out-of-range "code 16 is refused" -body {
    search::code_ties 16
} -returnCodes error -match glob -result {*outside*}

# a stand-in for the simulator that keeps the supply points of the last sweep
proc capture_sweep {} {
    proc ::search::simulate {name code temp points stop {step ""}} {
        set ::points $points
        error "captured"
    }
}

test sweep-window-down "a window sweep returns 0.1 V below the window's foot" -setup {
    set ::env(SIGNOFF_PROCESS) tt
    capture_sweep
} -body {
    catch {search::sweep 8 27 1.60 1.65 100.0}
    format %.3f [lindex $::points end]
} -result 1.500

test sweep-coarse-down "the coarse sweep returns at most 0.1 V below its foot" -setup {
    set ::env(SIGNOFF_PROCESS) tt
    capture_sweep
} -body {
    catch {search::sweep 0 27 1.22 2.2 100.0 1000.0}
    format %.3f [lindex $::points end]
} -result 1.120

test sweep-coarse-rates "the coarse sweep rises at 0.1 V/ms and falls back at 1 V/ms" -setup {
    set ::env(SIGNOFF_PROCESS) tt
    capture_sweep
} -body {
    catch {search::sweep 0 27 1.22 2.2 100.0 1000.0}
    set times [lmap {t v} $::points {set t}]
    set values [lmap {t v} $::points {set v}]
    set top [lsearch -real $values 2.2]
    list [format %.2f [expr {([lindex $times $top] - 0.013) * 1e3}]] [format %.2f [expr {([lindex $times end] - [lindex $times $top]) * 1e3}]]
} -result {9.80 1.13}

test sweep-rise-first "the sweep rises to the window's top before it falls" -setup {
    set ::env(SIGNOFF_PROCESS) tt
    capture_sweep
} -body {
    catch {search::sweep 8 27 1.60 1.65 100.0}
    set values [lmap {t v} $::points {set v}]
    set top [lsearch -real $values 1.65]
    list [lindex $values $top] [expr {$top < [llength $values] - 1}] [format %.2f [lindex $values end]]
} -result {1.65 1 1.50}

test chosen-reports "the chosen code and its trip point are reported and returned" -setup {
    fake_trips [linear 1.40 0.03]
    shared_setup chosen
} -body {
    lassign [search::chosen 27] code trip
    list $code [format %.3f $trip]
} -cleanup shared_cleanup -output "best_code = 7\ntrip_v = 1.61\n" -result {7 1.610}

test hold-process "the hold follows the process and falls with temperature" -setup {
    set ::env(SIGNOFF_PROCESS) ss
} -body {
    lmap temp {0 27 70} {format %.4f [search::hold_time $temp]}
} -result {0.2420 0.0540 0.0050}

test hold-shortest "a fast corner still holds 2 ms" -setup {
    set ::env(SIGNOFF_PROCESS) ff
} -body {
    search::hold_time 70
} -result 0.002

test hold-unknown-process "a process with no settling time stops the bench" -setup {
    set ::env(SIGNOFF_PROCESS) nokit
} -body {
    search::hold_time 27
} -returnCodes error -result {search: no settling time for process 'nokit'}

test sweep-cold-start "a sweep at ss and 0 C starts after the longer hold" -setup {
    set ::env(SIGNOFF_PROCESS) ss
    capture_sweep
} -body {
    catch {search::sweep 8 0 1.60 1.65 100.0}
    format %.4f [lindex $::points 4]
} -result 0.2430

test dense-known "corners every 0.25 ms on a 1 ms ramp to 1.98 V" -body {
    lmap value [search::dense {0 0 1e-3 1.98 2e-3 1.98} 0 1.1e-3 0.25e-3] {format %.4g $value}
} -result {0 0 0.00025 0.495 0.0005 0.99 0.00075 1.485 0.001 1.98 0.002 1.98}

test dense-keeps-ends "no corner is added outside the given times" -body {
    llength [search::dense {0 0 1e-3 1.98 2e-3 1.98} 1.5e-3 1.6e-3 1e-3]
} -result 8

# a stand-in for the sweep: a coarse sweep that finds a rise and a fall, then windows, recorded
proc coarse_then_window {rising falling} {
    set ::windows {}
    set ::coarse [list $rising $falling]
    proc ::search::sweep {code temp low high rate {back ""} {interval 5e-6}} {
        if {$back ne ""} {
            lassign $::coarse up down
            return [dict create status ok trip [expr {($up + $down) / 2.0}] rising $up falling $down]
        }
        lappend ::windows [format %.3f $low]
        dict create status ok trip [expr {$low + 0.025}] rising $low falling $high
    }
}

test trip-coarse-rising "the first window is centred on the coarse rise, not on the mean with its fall" -setup {
    source [file join $here .. bench search.tcl]
    array unset ::search::trips
    array unset ::search::roughs
    coarse_then_window 1.41 1.69
} -body {
    search::trip 0 0
    set ::windows
} -result {1.385}

# a stand-in for the sweep around a trip that only a window reaching 5 mV past it catches
proc narrow_trip {trip} {
    set ::windows {}
    set ::narrow $trip
    proc ::search::sweep {code temp low high rate {back ""} {interval 5e-6}} {
        lappend ::windows [format %.3f $low]
        if {$low > $::narrow} { return [dict create status below] }
        if {$high < $::narrow + 0.005} { return [dict create status above] }
        dict create status ok trip $::narrow rising $::narrow falling $::narrow
    }
}

test trip-turns-halve "the stride halves each time the way turns" -setup {
    source [file join $here .. bench search.tcl]
    array unset ::search::trips
    array unset ::search::roughs
    set ::search::trips(0,0) 1.40
    set ::search::trips(0,15) 1.85
    narrow_trip 1.300
} -body {
    search::trip 1 0
    set ::windows
} -result {1.405 1.365 1.285}

test trip-doubles-then-halves "the stride doubles while the way holds and halves once it turns" -setup {
    source [file join $here .. bench search.tcl]
    array unset ::search::trips
    array unset ::search::roughs
    set ::search::trips(0,0) 1.40
    set ::search::trips(0,15) 1.85
    narrow_trip 1.335
} -body {
    search::trip 1 0
    set ::windows
} -result {1.405 1.365 1.285 1.325}

test trip-upward "a trip above the first window is found by steps upward" -setup {
    source [file join $here .. bench search.tcl]
    array unset ::search::trips
    array unset ::search::roughs
    set ::search::trips(0,0) 1.40
    set ::search::trips(0,15) 1.85
    narrow_trip 1.560
} -body {
    search::trip 1 0
    set ::windows
} -result {1.405 1.445 1.525}

test trip-floor "no window starts below the coarse sweep's foot" -setup {
    source [file join $here .. bench search.tcl]
    array unset ::search::trips
    array unset ::search::roughs
    set ::search::trips(0,0) 1.40
    set ::search::trips(0,15) 1.85
    narrow_trip 1.225
} -body {
    search::trip 1 0
    set ::windows
} -result {1.405 1.365 1.285 1.220}

# a stand-in for the sweep on an even ladder whose coarse sweeps read 20 mV high, recorded
proc even_sweeps {} {
    set ::coarse_codes {}
    set ::window_codes {}
    proc ::search::sweep {code temp low high rate {back ""} {interval 5e-6}} {
        set trip [expr {1.40 + 0.03 * $code}]
        if {$back ne ""} {
            lappend ::coarse_codes $code
            return [dict create status ok trip $trip rising [expr {$trip + 0.02}] falling $trip]
        }
        lappend ::window_codes $code
        if {$low > $trip} { return [dict create status below] }
        if {$high < $trip} { return [dict create status above] }
        dict create status ok trip $trip rising $trip falling $trip
    }
}

test best-rough-ends "the end codes take coarse sweeps alone and the pair takes windows" -setup {
    source [file join $here .. bench search.tcl]
    array unset ::search::trips
    array unset ::search::roughs
    even_sweeps
} -body {
    list [search::best_code 1.62 27] $::coarse_codes [lsort -integer -unique $::window_codes]
} -result {7 {0 15} {6 7 8}}

# error messages name the code, the temperature and the window
proc fake_sweep {status} {
    set ::status $status
    proc ::search::sweep {code temp low high rate {back ""} {interval 5e-6}} {
        dict create status $::status
    }
}

test trip-message-values "a code with no trip names its code, temperature and window" -setup {
    source [file join $here .. bench search.tcl]
    array unset ::search::trips
    array unset ::search::roughs
    fake_sweep above
} -body {
    search::trip 11 70
} -returnCodes error -result {search: code 11 has no trip point between 1.22 and 2.2 V at 70 C (above)}

test run-failed-deck "a deck that ngspice cannot read stops the bench" -setup {
    set folder [makeDirectory run_scratch]
    set deck [file join $folder broken.sp]
    set handle [open $deck w]
    puts $handle "* broken deck"
    puts $handle "x1 a b nosuchcell"
    puts $handle ".end"
    close $handle
} -body {
    search::run_ngspice $deck [file join $folder broken.log]
} -returnCodes error -match glob -result {search: ngspice*}

test setting-missing "a bench run outside signoff stops" -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    search::setting DIR
} -returnCodes error -match glob -result {*not set*}

test shared-once "a second bench reads the first one's record and runs no search" -setup {
    shared_setup once
} -body {
    set first [search::shared chosen_t27 {incr ::shared_runs; list 7 1.6123}]
    set second [search::shared chosen_t27 {incr ::shared_runs; list 9 1.7}]
    list $first $second $::shared_runs
} -cleanup shared_cleanup -result {{7 1.6123} {7 1.6123} 1}

test shared-bench-parameter "a bench's own parameter and comment lines leave the key alone" -setup {
    shared_setup bench
} -body {
    set first [search::shared_key chosen_t0]
    set handle [open $::env(SIGNOFF_HEADER) w]
    puts $handle "* tt bottom=0.0"
    puts $handle ".option seed=1"
    puts $handle ".param vdd=1.8"
    puts $handle ".param bottom=0.0"
    close $handle
    expr {$first eq [search::shared_key chosen_t0]}
} -cleanup shared_cleanup -result 1

test shared-seed "another seed, another supply, another cell or another temperature is another key" -setup {
    shared_setup keys
} -body {
    set keys [list [search::shared_key chosen_t0] [search::shared_key chosen_t70]]
    foreach {from to} {{seed=1} {seed=2} {vdd=1.8} {vdd=1.62}} {
        set text [search::read_text $::env(SIGNOFF_HEADER)]
        set handle [open $::env(SIGNOFF_HEADER) w]
        puts -nonewline $handle [string map [list $from $to] $text]
        close $handle
        lappend keys [search::shared_key chosen_t0]
    }
    set handle [open $::env(SIGNOFF_NETLIST) a]
    puts $handle "xother a b dummy"
    close $handle
    lappend keys [search::shared_key chosen_t0]
    llength [lsort -unique $keys]
} -cleanup shared_cleanup -result 5

test shared-stale-lock "a lock whose process has gone is taken over" -setup {
    shared_setup stale
    set record [file join build search [search::shared_key chosen_t27]]
    file mkdir [file dirname $record]
    set handle [open $record.lock w]
    puts $handle 999999999
    close $handle
} -body {
    list [search::shared chosen_t27 {incr ::shared_runs; list 3 1.59}] $::shared_runs [file exists $record.lock]
} -cleanup shared_cleanup -result {{3 1.59} 1 0}

test shared-garbled "a garbled record stops the bench and shows its text" -setup {
    shared_setup garbled
    set record [file join build search [search::shared_key chosen_t27]]
    file mkdir [file dirname $record]
    set handle [open $record w]
    puts $handle "7 nan"
    puts $handle "/some/run"
    close $handle
} -body {
    search::shared chosen_t27 {list 7 1.6}
} -cleanup shared_cleanup -returnCodes error -match glob -result {*garbled: '7 nan | /some/run'}

test shared-failed "a failed search leaves neither lock nor record, and the next bench searches again" -setup {
    shared_setup failed
} -body {
    catch {search::shared chosen_t27 {error "search: no trip"}} message
    set again [search::shared chosen_t27 {incr ::shared_runs; list 5 1.61}]
    list $message [glob -nocomplain -tails -directory [file join build search] *.lock] $again $::shared_runs
} -cleanup shared_cleanup -result {{search: no trip} {} {5 1.61} 1}

test shared-not-numbers "a search that gives no pair of numbers writes no record" -setup {
    shared_setup numbers
} -body {
    search::shared chosen_t27 {list 5}
} -cleanup shared_cleanup -returnCodes error -result {search: shared search chosen_t27 gave '5', not two numbers}

cleanupTests
