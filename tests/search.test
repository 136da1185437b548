package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [makeDirectory search_scratch]

# a fresh bench: no trips, pairs or slopes kept, no stand-ins left, no window shift
# the window tests were worked out on 40 mV half-heights and 50 mV below the foot
proc fresh {{process tt}} {
    namespace delete ::search
    source [file join $::here .. bench search.tcl]
    set ::search::window 0.04
    set ::search::below 0.05
    set ::env(SIGNOFF_PROCESS) $process
    unset -nocomplain ::env(DEWTRIP_CENTRE_SHIFT_MV)
}

source [file join $here .. bench search.tcl]

proc linear {first step} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$first + $step * $code}}
}

# a stand-in for the tester that reads a fixed pair with its first low code, and the temperatures
# it is asked at
proc fake_tester {low high {boundary ""}} {
    set ::pair [list $low $high]
    set ::boundary [expr {$boundary eq "" ? $high : $boundary}]
    set ::tester_temps {}
    proc ::search::tester {temp {saves {}}} {
        lappend ::tester_temps $temp
        set ::search::boundaries($temp) $::boundary
        return $::pair
    }
}

# a stand-in for the window sweep on a ladder of trips, one a code; every window kept
proc ladder_sweeps {trips} {
    set ::ladder $trips
    set ::windows {}
    proc ::search::sweep {code temp low high} {
        lappend ::windows [list $code $temp [format %.3f $low] [format %.3f $high]]
        set trip [lindex $::ladder $code]
        if {$low > $trip} {
            return [dict create status below]
        }
        if {$high < $trip} {
            return [dict create status above]
        }
        dict create status ok trip $trip rising $trip falling $trip
    }
}

# a stand-in for the sweep of one trip whose hold releases RSTN from a slack (5 mV unless given)
# under the trip, while the sweep needs as much past it
proc slack_sweep {trip {slack 0.005}} {
    set ::windows {}
    set ::slack $trip
    set ::slack_width $slack
    proc ::search::sweep {code temp low high} {
        lappend ::windows [list $code $temp [format %.3f $low] [format %.3f $high]]
        if {$low > $::slack - $::slack_width} {
            return [dict create status below]
        }
        if {$high < $::slack + $::slack_width} {
            return [dict create status above]
        }
        dict create status ok trip $::slack rising $::slack falling $::slack
    }
}

# a stand-in for the sweep whose trip is drawn a share of its distance from a fixed point towards
# the window's centre; a negative share pushes it away
proc drawn_sweep {point share} {
    set ::windows {}
    set ::point $point
    set ::share $share
    proc ::search::sweep {code temp low high} {
        lappend ::windows [list $code $temp [format %.4f $low] [format %.4f $high]]
        set trip [expr {$::point + $::share * (($low + $high) / 2.0 - $::point)}]
        dict create status ok trip $trip rising $trip falling $trip
    }
}

proc lows {} {
    lmap window $::windows {lindex $window 2}
}

proc spans {} {
    lmap window $::windows {join [lrange $window 2 3] -}
}

proc swept_codes {} {
    lmap window $::windows {lindex $window 0}
}

# a stand-in for the simulator that keeps its arguments and gives back no wave
proc capture_simulate {} {
    set ::run {}
    proc ::search::simulate {name code temp points stop {step ""} {saves {}} {longest ""}} {
        set ::run [dict create name $name code $code temp $temp points $points stop $stop step $step saves $saves longest $longest]
        return wave
    }
}

proc supply_at {time} {
    set points [dict get $::run points]
    measure::value_at [lmap {t v} $points {set t}] [lmap {t v} $points {set v}] $time
}

# the code on the pins at a time: each pin's PWL against half the tester's level
proc pin_code {pins time level} {
    set code 0
    foreach line [split [string map {"\n+ " " "} $pins] "\n"] {
        if {![regexp {^vpin(\d) pin\d 0 pwl\((.*)\)$} $line -> bit pairs]} {
            continue
        }
        set times [lmap {t v} $pairs {set t}]
        set values [lmap {t v} $pairs {set v}]
        if {$time >= [lindex $times end]} {
            set value [lindex $values end]
        } else {
            set value [measure::value_at $times $values $time]
        }
        if {$value > $level / 2.0} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# a stand-in for the tester's run on a ladder of trips: RSTN follows VDD wherever the code on the
# pins trips below it
proc pin_simulator {trips} {
    set ::ladder $trips
    set ::runs {}
    proc ::search::simulate {name code temp points stop {step ""} {saves {}} {longest ""}} {
        lappend ::runs [list $name [format %.4g $stop] $saves]
        set wave [dict create time {} v(vdd) {} v(rstn) {}]
        foreach {time vdd} $points {
            set trip [lindex $::ladder [pin_code $code $time 1.62]]
            dict lappend wave time $time
            dict lappend wave v(vdd) $vdd
            dict lappend wave v(rstn) [expr {$trip < $vdd ? $vdd : 0.0}]
        }
        return $wave
    }
}

# a stand-in for the batch run that keeps the deck's text and writes a short wave of what it saves
proc deck_keeper {} {
    set ::env(SIGNOFF_DIR) $::scratch
    set ::env(SIGNOFF_HEADER) [file join $::scratch header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $::scratch cells.spice]
    proc ::search::run_ngspice {deck log} {
        set ::deck_text [search::read_text $deck]
        regexp {(?m)^\.save (.*)$} $::deck_text -> vectors
        set handle [open [file rootname $deck].txt w]
        puts $handle "time $vectors"
        foreach time {0 1e-3 2e-3} {
            puts $handle [join [lrepeat [expr {[llength $vectors] + 1}] $time] " "]
        }
        close $handle
        return ""
    }
}

proc deck_line {pattern} {
    lindex [regexp -inline -line $pattern $::deck_text] 0
}

# a stand-in for ngspice, first on the path: it logs a deck's "* say" lines and fails on "* fail"
set bin [makeDirectory search_bin]
set fake [makeFile {#!/bin/sh
sed -n 's/^\* say //p' "$2"
grep -q '^\* fail' "$2" && exit 1
exit 0} ngspice $bin]
file attributes $fake -permissions 0755

proc fake_ngspice {} {
    set ::path_back $::env(PATH)
    set ::env(PATH) "$::bin:$::env(PATH)"
}

proc real_path {} {
    set ::env(PATH) $::path_back
}

proc deck {name lines} {
    set path [file join $::scratch $name.sp]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# settings and holds

test setting-missing "a bench run outside signoff stops" -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    search::setting DIR
} -returnCodes error -result {search: SIGNOFF_DIR is not set; run this bench through signoff}

test setting-empty "an empty setting is a missing one" -setup {
    set ::env(SIGNOFF_DIR) ""
} -body {
    search::setting DIR
} -returnCodes error -match glob -result {*not set*}

test hold-process "the hold follows the process and falls with temperature" -setup {
    fresh ss
} -body {
    lmap temp {0 27 70} {format %.4f [search::hold_time $temp]}
} -result {60.0000 4.0000 0.3000}

test hold-between "between two temperatures of the table the time is exponential in temperature" -setup {
    fresh
} -body {
    format %.4f [search::hold_time 13.5]
} -result 0.4899

test hold-beyond "above 70 C the piece from 27 to 70 C goes on" -setup {
    fresh
} -body {
    format %.6f [search::hold_time 91.5]
} -result 0.006325

test hold-shortest "a fast corner above the table still holds 2 ms" -setup {
    fresh ff
} -body {
    search::hold_time 120
} -result 0.002

test hold-garbled-temperature "a temperature that is not a number stops the bench" -setup {
    fresh
} -body {
    search::hold_time warm
} -returnCodes error -result {search: temperature 'warm' is not a number}

test hold-unknown-process "a process with no settling time stops the bench" -setup {
    fresh nokit
} -body {
    search::hold_time 27
} -returnCodes error -result {search: no settling time for process 'nokit'}

test code-settle-process "four of vsel's settling constants, longer towards 0 C" -setup {
    fresh ss
} -body {
    lmap temp {27 0} {format %.4g [search::code_settle $temp]}
} -result {0.0018 0.008067}

test code-settle-shortest "tt and ff still settle 200 us after a code change" -setup {
    fresh
} -body {
    set tt [search::code_settle 27]
    set ::env(SIGNOFF_PROCESS) ff
    list $tt [search::code_settle 70]
} -result {0.0002 0.0002}

test code-settle-unknown "a process with no code settling time stops the bench" -setup {
    fresh nokit
} -body {
    search::code_settle 27
} -returnCodes error -result {search: no code settling time for process 'nokit'}

# deck pieces

test ties-code-5 "code 5 ties bits 0 and 2 to vdd" -body {
    search::code_ties 5
} -result "rcode0 code0 vdd 10k\nrcode1 code1 0 10k\nrcode2 code2 vdd 10k\nrcode3 code3 0 10k"

test ties-out-of-range "code 16 is refused" -body {
    search::code_ties 16
} -returnCodes error -match glob -result {*outside*}

test ties-not-integer "code 1.5 is refused" -body {
    search::code_ties 1.5
} -returnCodes error -match glob -result {*outside*}

test pwl-lines "eight pairs a line, the rest on a continued line" -body {
    search::pwl_text {0 0 1 0.1 2 0.2 3 0.3 4 0.4 5 0.5 6 0.6 7 0.7 8e-6 1.234567891234}
} -result "0 0 1 0.1 2 0.2 3 0.3 4 0.4 5 0.5 6 0.6 7 0.7\n+ 8e-06 1.23456789"

test dense-known "corners every 0.25 ms on a 1 ms ramp to 1.98 V" -body {
    lmap value [search::dense {0 0 1e-3 1.98 2e-3 1.98} 0 1.1e-3 0.25e-3] {format %.4g $value}
} -result {0 0 0.00025 0.495 0.0005 0.99 0.00075 1.485 0.001 1.98 0.002 1.98}

test dense-keeps-ends "no corner is added outside the given times" -body {
    llength [search::dense {0 0 1e-3 1.98 2e-3 1.98} 1.5e-3 1.6e-3 1e-3]
} -result 8

test simulate-tied-code "a code number ties its pins, and the longest step is the step by default" -setup {
    fresh
    deck_keeper
} -body {
    set wave [search::simulate deck_c05 5 27 {0 0 1e-3 1.62 2e-3 1.62} 2e-3]
    list [string match "*[search::code_ties 5]*" $::deck_text] [deck_line {^vsupply.*$}] [deck_line {^\.tran.*$}] [dict keys $wave]
} -result {1 {vsupply supply 0 pwl(0 0 0.001 1.62 0.002 1.62)} {.tran 2e-06 0.002 0 2e-06} {time v(vdd) v(rstn)}}

test simulate-pin-lines "deck lines drive the pins, saved nodes come back, the longest step is kept" -setup {
    fresh
    deck_keeper
} -body {
    set pins "vpin0 pin0 0 pwl(0 0 1e-3 1.62)\nrcode0 pin0 code0 10k"
    set wave [search::simulate deck_pins $pins 27 {0 0 1e-3 1.62 2e-3 1.62} 2e-3 1e-6 {vsel} 5e-6]
    list [string match "*$pins*" $::deck_text] [string match "*rcode0 code0*" $::deck_text] [deck_line {^\.save.*$}] [deck_line {^\.tran.*$}] [dict keys $wave]
} -result {1 0 {.save v(vdd) v(rstn) v(xdut.vsel)} {.tran 1e-06 0.002 0 5e-06} {time v(vdd) v(rstn) v(xdut.vsel)}}

test simulate-stop-digits "the run stops at its stop time to twelve digits, so a tester's last read lies inside it" -setup {
    fresh
    deck_keeper
} -body {
    search::simulate deck_stop 5 0 {0 0 1e-3 1.62 0.0641918158917667 1.62} 0.0641918158917667 1e-6
    lindex [deck_line {^\.tran.*$}] 2
} -result 0.0641918158918

# batch runs, on a stand-in for ngspice

test run-failed-deck "a deck on which ngspice fails stops the bench" -setup {
    fresh
    fake_ngspice
    set broken [deck broken {{* broken deck} {* fail} {* say Error: unknown subckt nosuchcell} .end}]
} -body {
    search::run_ngspice $broken [file join $scratch broken.log]
} -cleanup real_path -returnCodes error -match glob -result {search: ngspice failed on *broken.sp (child process exited abnormally); see *broken.log}

test run-logged-error "an error in the log stops the bench though ngspice ends well" -setup {
    fresh
    fake_ngspice
    set logged [deck logged {{* logged error} {* say Error: unknown subckt nosuchcell} .end}]
} -body {
    search::run_ngspice $logged [file join $scratch logged.log]
} -cleanup real_path -returnCodes error -match glob -result {search: ngspice reported 'Error: unknown subckt nosuchcell' on *logged.sp; see *logged.log}

test run-logged-lower "a lower-case error line in the log stops the bench" -setup {
    fresh
    fake_ngspice
    set lower [deck lower {{* lower-case error} {* say error: no such vector v(rstn)} .end}]
} -body {
    search::run_ngspice $lower [file join $scratch lower.log]
} -cleanup real_path -returnCodes error -match glob -result {search: ngspice reported 'error: no such vector v(rstn)' on *lower.sp; see *lower.log}

test run-aborted "an aborted simulation stops the bench" -setup {
    fresh
    fake_ngspice
    set aborted [deck aborted {{* aborted run} {* say run simulation(s) aborted} .end}]
} -body {
    search::run_ngspice $aborted [file join $scratch aborted.log]
} -cleanup real_path -returnCodes error -match glob -result {search: ngspice reported '*simulation(s) aborted' on *}

test run-timestep "a timestep too small stops the bench" -setup {
    fresh
    fake_ngspice
    set stalled [deck stalled {{* stalled run} {* say doAnalyses: TRAN:  Timestep too small; time = 0.0131} .end}]
} -body {
    search::run_ngspice $stalled [file join $scratch stalled.log]
} -cleanup real_path -returnCodes error -match glob -result {search: ngspice reported '*Timestep too small*' on *}

test run-measure-allowed "a measure that the caller expects may fail leaves the run alone" -setup {
    fresh
    fake_ngspice
    set allowed [deck allowed {{* allowed measure} {* say Error: measure  gfok_fall_v  find(AT) : out of interval} .end}]
} -body {
    string trim [search::run_ngspice $allowed [file join $scratch allowed.log] {gfok_fall_v vrefok_fall_v}]
} -cleanup real_path -result {Error: measure  gfok_fall_v  find(AT) : out of interval}

test run-measure-other "a measure that the caller does not name stops the bench" -setup {
    fresh
    fake_ngspice
    set other [deck other {{* other measure} {* say Error: measure  slow_up  find(AT) : out of interval} .end}]
} -body {
    search::run_ngspice $other [file join $scratch other.log] {gfok_fall_v}
} -cleanup real_path -returnCodes error -match glob -result {search: ngspice reported 'Error: measure  slow_up*' on *other.sp*}

test run-clean "a clean run gives its log" -setup {
    fresh
    fake_ngspice
    set clean [deck clean {{* clean run} {* say Note: transient done} .end}]
} -body {
    search::run_ngspice $clean [file join $scratch clean.log]
} -cleanup real_path -result "Note: transient done\n"

# window sweep

test sweep-settings "windows of 30 mV each way, 30 mV more on the way down, corners every 4 mV" -body {
    namespace delete ::search
    source [file join $::here .. bench search.tcl]
    list $::search::window $::search::below [expr {$::search::sweep_interval * $::search::rate * 1e3}]
} -result {0.03 0.03 4.0}

test sweep-window-down "a window sweep returns 50 mV below the window's foot" -setup {
    fresh
    capture_simulate
} -body {
    catch {search::sweep 8 27 1.60 1.68}
    format %.3f [lindex [dict get $::run points] end]
} -result 1.550

test sweep-supply "ramp to the foot, hold to 201 ms, up at 0.1 mV/us, 50 us at the top, down at the same rate" -setup {
    fresh
    capture_simulate
} -body {
    catch {search::sweep 8 27 1.60 1.68}
    set read [lmap time {1e-3 0.201 0.2014 0.2018 0.20185 0.2025} {format %.4f [supply_at $time]}]
    set points [dict get $::run points]
    list {*}$read [format %.5f [lindex $points end-1]] [format %.3f [lindex $points end]]
} -result {1.6000 1.6000 1.6400 1.6800 1.6800 1.6150 0.20315 1.550}

test sweep-corners "corners no further apart than the sweep interval from the hold's end" -setup {
    fresh
    capture_simulate
} -body {
    catch {search::sweep 8 27 1.60 1.68}
    set times [lmap {t v} [dict get $::run points] {set t}]
    set widest 0.0
    foreach earlier [lrange $times 2 end-1] later [lrange $times 3 end] {
        set widest [expr {max($widest, $later - $earlier)}]
    }
    list [format %.4f [lindex $times 2]] [expr {$widest <= $search::sweep_interval * (1 + 1e-6)}] [expr {$widest >= $search::sweep_interval * 0.5}]
} -result {0.2010 1 1}

test sweep-run "a sweep names its code, temperature and centre and steps a 150th of the run" -setup {
    fresh
    capture_simulate
} -body {
    catch {search::sweep 8 27 1.60 1.68}
    list [dict get $::run name] [dict get $::run code] [format %.4g [dict get $::run stop]] [format %.3g [dict get $::run step]] [format %.3g [dict get $::run longest]] [dict get $::run saves]
} -result {trip_c08_t27_1640.0 8 0.2031 0.00135 0.00135 {}}

test sweep-longer-hold "a hold ten times longer keeps the longest step of the plain run" -setup {
    fresh
    capture_simulate
} -body {
    set search::hold_factor 10.0
    catch {search::sweep 8 27 1.60 1.68}
    list [dict get $::run name] [format %.5f [dict get $::run stop]] [format %.3g [dict get $::run step]] [format %.3g [dict get $::run longest]]
} -result {trip_c08_t27_1640.0_hold10x 2.00315 0.00135 0.00135}

test sweep-cold-start "a sweep at ss and 0 C starts after the longer hold" -setup {
    fresh ss
    capture_simulate
} -body {
    catch {search::sweep 8 0 1.60 1.68}
    format %.4f [lindex [dict get $::run points] 4]
} -result 60.0010

# tester

test pins-bit3 "bit 3 rises with code 8 and stays" -body {
    lassign [search::tester_pins 1e-3 1e-4 1.62] pins changes
    lindex [split [string map {"\n+ " " "} $pins] "\n"] 6
} -result {vpin3 pin3 0 pwl(0 0 0.0017 0 0.001701 1.62)}

test pins-bit2 "bit 2 is high for codes 4 to 7 and 12 to 15" -body {
    lassign [search::tester_pins 1e-3 1e-4 1.62] pins changes
    lindex [split [string map {"\n+ " " "} $pins] "\n"] 4
} -result {vpin2 pin2 0 pwl(0 0 0.0013 0 0.001301 1.62 0.0017 1.62 0.001701 0 0.0021 0 0.002101 1.62)}

test pins-resistors "each pin drives its code input through 10 kOhm" -body {
    lassign [search::tester_pins 1e-3 1e-4 1.62] pins changes
    lsearch -all -inline [split $pins "\n"] rcode*
} -result {{rcode0 pin0 code0 10k} {rcode1 pin1 code1 10k} {rcode2 pin2 code2 10k} {rcode3 pin3 code3 10k}}

test pins-codes "code 0 before the first change, then one code more each settle" -body {
    lassign [search::tester_pins 1e-3 1e-4 1.62] pins changes
    set read [list [pin_code $pins 0.5e-3 1.62]]
    foreach time $changes {
        lappend read [pin_code $pins [expr {$time + 0.5e-4}] 1.62]
    }
    list [llength $changes] [format %.4g [lindex $changes 0]] [format %.4g [lindex $changes end]] $read
} -result {15 0.001 0.0024 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}

test tester-pair "the tester reads codes 0 to 7 high on an even ladder and gives 7 and 8" -setup {
    fresh
    pin_simulator [linear 1.40 0.03]
} -body {
    search::tester 27
} -output "tester_pulses = 0\nnote: tester at 27 C read RSTN 1111111100000000 for codes 0 to 15, pair 7 and 8\n" -result {7 8}

test tester-run "one run to the last code's settle, kept for the next call" -setup {
    fresh
    pin_simulator [linear 1.40 0.03]
} -body {
    search::tester 27 {vsel}
    search::tester 27
    set ::runs
} -output "tester_pulses = 0\nnote: tester at 27 C read RSTN 1111111100000000 for codes 0 to 15, pair 7 and 8\n" -result {{tester_t27 0.204 vsel}}

test tester-all-low "every code reading low gives codes 0 and 1" -setup {
    fresh
    pin_simulator [linear 1.70 0.03]
} -body {
    search::tester 27
} -output "tester_pulses = 0\nnote: tester at 27 C read RSTN 0000000000000000 for codes 0 to 15, pair 0 and 1\n" -result {0 1}

# trip windows

test trip-below "a trip below the window moves it one and a half half-heights down, then centres on it" -setup {
    fresh
    ladder_sweeps [linear 1.40 0.03]
} -body {
    list [format %.4f [search::trip 3 27 1.62]] [lows]
} -result {1.4900 {1.580 1.520 1.460 1.450}}

test trip-above "a trip above the window moves it one and a half half-heights up, then centres on it" -setup {
    fresh
    ladder_sweeps [linear 1.40 0.05]
} -body {
    list [format %.4f [search::trip 7 27 1.62]] [lows]
} -result {1.7500 {1.580 1.640 1.700 1.710}}

test trip-overlap-up "a trip just above the window lies a quarter of the window inside the next one" -setup {
    fresh
    slack_sweep 1.662
} -body {
    list [search::trip 9 27 1.62] [lows]
} -result {1.662 {1.580 1.640 1.622}}

test trip-overlap-down "a trip just below the window lies a quarter of the window inside the next one" -setup {
    fresh
    slack_sweep 1.578
} -body {
    list [search::trip 9 27 1.62] [lows]
} -result {1.578 {1.580 1.520 1.538}}

# windows that overlap by a quarter turn only where the trip needs more slack than the overlap
test trip-turn-down "above, then below: the window between the two" -setup {
    fresh
    slack_sweep 1.652 0.015
} -body {
    list [search::trip 9 27 1.62] [lows]
} -result {1.652 {1.580 1.640 1.610}}

test trip-turn-up "below, then above: the window between the two" -setup {
    fresh
    slack_sweep 1.588 0.015
} -body {
    list [search::trip 9 27 1.62] [lows]
} -result {1.588 {1.580 1.520 1.550}}

test trip-floor "a window clipped at 1.22 V still finds a trip at its centre" -setup {
    fresh
    ladder_sweeps [linear 1.24 0.03]
} -body {
    list [format %.4f [search::trip 0 27 1.30]] [spans]
} -result {1.2400 {1.260-1.340 1.220-1.280}}

test trip-ceiling "windows stop at 2.2 V" -setup {
    fresh
    ladder_sweeps [linear 1.715 0.03]
} -body {
    list [format %.4f [search::trip 15 27 2.10]] [spans]
} -result {2.1650 {2.060-2.140 2.120-2.200 2.125-2.200}}

test trip-under-floor "a trip under 1.22 V fails at the floor and lists the windows" -setup {
    fresh
    ladder_sweeps [linear 1.10 0.03]
} -body {
    search::trip 0 0 1.30
} -returnCodes error -result {search: code 0 at 0 C has no centred trip point in the windows 1.2600 to 1.3400 V below, 1.2200 to 1.2800 V below}

test trip-over-ceiling "a trip over 2.2 V fails at the ceiling and lists the windows" -setup {
    fresh
    ladder_sweeps [linear 2.50 0.03]
} -body {
    search::trip 0 70 2.10
} -returnCodes error -result {search: code 0 at 70 C has no centred trip point in the windows 2.0600 to 2.1400 V above, 2.1200 to 2.2000 V above}

test trip-attempts "six windows at most" -setup {
    fresh
    ladder_sweeps [linear 1.95 0.03]
} -body {
    search::trip 0 27 1.30
} -returnCodes error -result {search: code 0 at 27 C has no centred trip point in the windows 1.2600 to 1.3400 V above, 1.3200 to 1.4000 V above, 1.3800 to 1.4600 V above, 1.4400 to 1.5200 V above, 1.5000 to 1.5800 V above, 1.5600 to 1.6400 V above}

test trip-no-centre "a code with no centre names its code and temperature" -setup {
    fresh
    ladder_sweeps [linear 1.40 0.03]
} -body {
    search::trip 4 0 ""
} -returnCodes error -result {search: code 4 at 0 C has no window centre ('')}

# a stand-in for the sweep of one trip that lies higher after a longer hold, and the holds asked for
proc hold_sweep {plain longer} {
    set ::windows {}
    set ::hold_trips [list $plain $longer]
    proc ::search::sweep {code temp low high} {
        lappend ::windows [list $code $temp [format %.3f $low] [format %.3f $high] $::search::hold_factor]
        set trip [lindex $::hold_trips [expr {$::search::hold_factor > 1.0}]]
        if {$low > $trip} {
            return [dict create status below]
        }
        if {$high < $trip} {
            return [dict create status above]
        }
        dict create status ok trip $trip rising $trip falling $trip
    }
}

test longer-hold-same-window "the taken trip is read again in its own window after a hold ten times longer" -setup {
    fresh
    hold_sweep 1.6100 1.6125
} -body {
    search::trip 7 27 1.62
    list [format %.4f [search::trip_after_longer_hold 7 27 10]] [lindex $::windows end] $search::hold_factor
} -result {1.6125 {7 27 1.570 1.650 10.0} 1.0}

test longer-hold-lower "a trip that a longer hold lowers reads lower, so the change has its sign" -setup {
    fresh
    hold_sweep 1.6100 1.6060
} -body {
    search::trip 7 27 1.62
    format %.4f [search::trip_after_longer_hold 7 27 10]
} -result 1.6060

test longer-hold-moved "a trip that the longer hold moves out of the window is searched afresh under that hold, and the plain trip is kept" -setup {
    fresh
    hold_sweep 1.6100 1.7000
} -body {
    search::trip 7 27 1.62
    set readings $search::readings_of(27,7)
    set long [search::trip_after_longer_hold 7 27 10]
    list [format %.4f $long] [lmap window [lrange $::windows 2 end] {lindex $window 4}] \
        [format %.4f $search::trips(27,7)] [expr {$search::readings_of(27,7) eq $readings}] $search::hold_factor
} -match glob -output "*searched afresh*" -result {1.7000 {10.0 10.0 10.0} 1.6100 1 1.0}

test longer-hold-untaken "a code with no taken trip cannot be read again" -setup {
    fresh
    hold_sweep 1.6100 1.6125
} -body {
    search::trip_after_longer_hold 7 27 10
} -returnCodes error -result {search: code 7 at 27 C has no trip taken yet to read again}

test trip-kept "a trip found once is not swept again, whatever the centre" -setup {
    fresh
    ladder_sweeps [linear 1.40 0.03]
} -body {
    set first [search::trip 3 27 1.62]
    set count [llength $::windows]
    set again [search::trip 3 27 1.80]
    set added [expr {[llength $::windows] - $count}]
    set cold [search::trip 3 0 1.49]
    list [expr {$again == $first}] $added [format %.4f $cold] [llength $::windows]
} -result {1 0 1.4900 5}

test trip-shift "a window shift moves the first window" -setup {
    fresh
    ladder_sweeps [linear 1.50 0.03]
    set ::env(DEWTRIP_CENTRE_SHIFT_MV) 20
} -body {
    list [format %.4f [search::trip 4 27 1.60]] [lows]
} -cleanup {
    unset -nocomplain ::env(DEWTRIP_CENTRE_SHIFT_MV)
} -result {1.6200 1.580}

test trip-drawn-in "a trip drawn 0.3 mV per mV towards the centre ends within 1 mV of the fixed point" -setup {
    fresh
    drawn_sweep 1.63 0.3
} -body {
    set low [search::trip 5 27 1.62]
    set high [search::trip 6 27 1.64]
    list [expr {abs($low - 1.63) <= 0.001}] [expr {abs($high - 1.63) <= 0.001}] [expr {abs($high - $low) <= 0.002}]
} -result {1 1 1}

test trip-pushed-out "a trip pushed 0.3 mV per mV away from the centre ends within 1 mV of the fixed point" -setup {
    fresh
    drawn_sweep 1.63 -0.3
} -body {
    set low [search::trip 5 27 1.62]
    set high [search::trip 6 27 1.64]
    list [expr {abs($low - 1.63) <= 0.001}] [expr {abs($high - 1.63) <= 0.001}] [expr {abs($high - $low) <= 0.002}]
} -result {1 1 1}

test trip-recentred "a trip read off the centre is swept again about itself" -setup {
    fresh
    drawn_sweep 1.63 0.3
} -body {
    search::trip 5 27 1.62
    lows
} -result {1.5800 1.5870}

test trip-fixed-point "a third window is centred where the line through two readings meets its centre" -setup {
    fresh
    drawn_sweep 1.63 0.3
} -body {
    list [format %.4f [search::trip 5 27 1.61]] [lows]
} -result {1.6300 {1.5700 1.5840 1.5900}}

test trip-flat-slope "once a flat slope is known, an off-centre reading is taken at once" -setup {
    fresh
    ladder_sweeps [linear 1.40 0.03]
} -body {
    search::trip 7 27 1.62
    set count [llength $::windows]
    list [format %.4f [search::trip 8 27 1.62]] [expr {[llength $::windows] - $count}] [format %.4f [search::trip 8 0 1.62]] [llength $::windows]
} -result {1.6400 1 1.6400 5}

test centred-tolerance "within the centring tolerance, or within the centring error of the fixed point" -setup {
    fresh
    set ::search::slopes(0) 0.3
    set ::search::slopes(70) -0.3
} -body {
    list [search::centred 27 1.62 1.6225] [search::centred 27 1.62 1.6235] \
        [search::centred 0 1.62 1.6235] [search::centred 70 1.62 1.6235] [search::centred 70 1.62 1.6250]
} -result {1 0 0 1 0}

test learn-slope "two readings far enough apart give a slope under 0.8" -setup {
    fresh
} -body {
    search::learn_slope 0 {{1.62 1.627}}
    set none [array names ::search::slopes]
    search::learn_slope 0 {{1.62 1.627} {1.621 1.6273}}
    set near [array names ::search::slopes]
    search::learn_slope 0 {{1.62 1.62} {1.63 1.629}}
    set steep [array names ::search::slopes]
    search::learn_slope 0 {{1.62 1.627} {1.627 1.6291}}
    list $none $near $steep [format %.3f $::search::slopes(0)]
} -result {{} {} {} 0.300}

test next-centre "the trip itself, or the fixed point of the last two readings, at most 30 mV on" -body {
    list [search::next_centre {{1.62 1.627}}] \
        [format %.4f [search::next_centre {{1.62 1.627} {1.627 1.6291}}]] \
        [search::next_centre {{1.62 1.627} {1.62 1.628}}] \
        [search::next_centre {{1.60 1.62} {1.62 1.64}}] \
        [format %.4f [search::next_centre {{1.60 1.62} {1.62 1.635}}]]
} -result {1.627 1.6300 1.628 1.64 1.6650}

test trip-clipped-top "a trip near 2.2 V in the clipped window is taken without sweeping it again" -setup {
    fresh
    ladder_sweeps [linear 1.73 0.03]
} -body {
    set trip [search::trip 15 27 2.18]
    list [format %.4f $trip] [expr {[llength [spans]] == [llength [lsort -unique [spans]]]}]
} -result {2.1800 1}

test trip-clipped-foot "a trip near 1.22 V in the clipped window is taken without sweeping it again" -setup {
    fresh
    ladder_sweeps [linear 1.23 0.03]
} -body {
    set trip [search::trip 0 27 1.23]
    list [format %.4f $trip] [expr {[llength [spans]] == [llength [lsort -unique [spans]]]}]
} -result {1.2300 1}

# window centres and shift

test shift-unset "no shift unless asked" -setup {
    unset -nocomplain ::env(DEWTRIP_CENTRE_SHIFT_MV)
} -body {
    set unset [search::centre_shift]
    set ::env(DEWTRIP_CENTRE_SHIFT_MV) ""
    list $unset [search::centre_shift]
} -cleanup {
    unset -nocomplain ::env(DEWTRIP_CENTRE_SHIFT_MV)
} -result {0.0 0.0}

test shift-millivolts "20 mV is 0.020 V, either way" -body {
    set ::env(DEWTRIP_CENTRE_SHIFT_MV) 20
    set up [search::centre_shift]
    set ::env(DEWTRIP_CENTRE_SHIFT_MV) -20
    list [format %.3f $up] [format %.3f [search::centre_shift]]
} -cleanup {
    unset -nocomplain ::env(DEWTRIP_CENTRE_SHIFT_MV)
} -result {0.020 -0.020}

test shift-garbled "a shift that is no number stops the bench" -setup {
    set ::env(DEWTRIP_CENTRE_SHIFT_MV) 20mv
} -body {
    search::centre_shift
} -cleanup {
    unset -nocomplain ::env(DEWTRIP_CENTRE_SHIFT_MV)
} -returnCodes error -result {search: DEWTRIP_CENTRE_SHIFT_MV is '20mv', not a shift of at most 100 mV}

test shift-too-far "a shift of 500 mV stops the bench" -setup {
    set ::env(DEWTRIP_CENTRE_SHIFT_MV) 500
} -body {
    search::centre_shift
} -cleanup {
    unset -nocomplain ::env(DEWTRIP_CENTRE_SHIFT_MV)
} -returnCodes error -match glob -result {*'500'*}

test centre-line "the line through the two nearest trips known at the temperature" -setup {
    fresh
    fake_tester 7 8
    array set ::search::trips {0,0 1.45 0,7 1.61 0,8 1.64}
} -body {
    list [format %.4f [search::centre 9 0]] [format %.4f [search::centre 1 0]] $::tester_temps
} -result {1.6700 1.4729 {}}

test centre-between "a code between two known trips lies on their line" -setup {
    fresh
    array set ::search::trips {0,3 1.50 0,5 1.56}
} -body {
    format %.4f [search::centre 4 0]
} -result 1.5300

test centre-one "one known trip and the process's typical step" -setup {
    fresh
    array set ::search::trips {0,7 1.61}
} -body {
    set read {}
    foreach process {tt ss ff} {
        set ::env(SIGNOFF_PROCESS) $process
        lappend read [format %.4f [search::centre 10 0]] [format %.4f [search::centre 5 0]]
    }
    set read
} -result {1.6940 1.5540 1.6880 1.5580 1.7000 1.5500}

test centre-from-27 "at 27 C with no trip known: the code's first reading there" -setup {
    fresh
    fake_tester 7 8
    set ::search::readings_of(27,10) {{1.62 1.6925 1.59 1.65} {1.6925 1.70 1.6625 1.7225}}
} -body {
    list [search::centre 10 27] $::tester_temps
} -result {1.70 {}}

test centre-away-from-27 "away from 27 C the tester at that temperature, not the 27 C trip or reading" -setup {
    fresh
    fake_tester 7 8
    array set ::search::trips {27,10 1.70}
    set ::search::readings_of(27,10) {{1.62 1.70 1.59 1.65}}
} -body {
    list [format %.4f [search::centre 10 0]] [format %.4f [search::centre 10 70]] $::tester_temps
} -result {1.6900 1.6900 {0 70}}

test centre-tester "no trip known: the tester's pair at the temperature and the typical step" -setup {
    fresh
    fake_tester 7 8
    array set ::search::trips {27,3 1.50 27,5 1.56}
} -body {
    list [format %.4f [search::centre 7 0]] [format %.4f [search::centre 8 0]] [format %.4f [search::centre 4 0]] $::tester_temps
} -result {1.6060 1.6340 1.5220 {0 0 0}}

test centre-tester-all-high "every code high: code 15 half a step under the target, code 14 one more" -setup {
    fresh
    fake_tester 14 15 16
} -body {
    list [format %.4f [search::tester_centre 15 0]] [format %.4f [search::tester_centre 14 0]]
} -result {1.6060 1.5780}

test centre-tester-all-low "every code low: code 0 half a step over the target" -setup {
    fresh
    fake_tester 0 1 0
} -body {
    list [format %.4f [search::tester_centre 0 0]] [format %.4f [search::tester_centre 1 0]]
} -result {1.6340 1.6620}

test centre-unknown-process "a process with no typical step stops the bench" -setup {
    fresh nokit
    array set ::search::trips {0,7 1.61}
} -body {
    search::centre 10 0
} -returnCodes error -match glob -result {*nokit*}

# best code and every trip

test best-even-ladder "the tester's pair on an even ladder: one window each, the first reading decides" -setup {
    fresh
    fake_tester 7 8
    ladder_sweeps [linear 1.40 0.03]
} -body {
    list [search::best_code 1.62 27] [llength $::windows] [lsort -integer -unique [swept_codes]]
} -result {7 2 {7 8}}

test best-upper-neighbour "the upper code of the pair when it is nearer" -setup {
    fresh
    fake_tester 7 8
    ladder_sweeps [linear 1.40 0.03]
} -body {
    list [search::best_code 1.634 27] [llength $::windows]
} -result {8 2}

test best-all-low "every code reading low: codes 0 and 1 swept, code 0 chosen" -setup {
    fresh
    fake_tester 0 1
    ladder_sweeps [linear 1.70 0.03]
} -body {
    list [search::best_code 1.62 27] [llength $::windows] [lsort -integer -unique [swept_codes]]
} -result {0 5 {0 1}}

test best-all-high "every code reading high: codes 14 and 15 swept, code 15 chosen" -setup {
    fresh
    fake_tester 14 15
    ladder_sweeps [linear 1.10 0.03]
} -body {
    list [search::best_code 1.62 27] [llength $::windows] [lsort -integer -unique [swept_codes]]
} -result {15 4 {14 15}}

test best-walk-up "a pair under the target walks up until it brackets it" -setup {
    fresh
    fake_tester 5 6
    ladder_sweeps [linear 1.405 0.03]
} -body {
    list [search::best_code 1.62 27] [llength $::windows] [lsort -integer -unique [swept_codes]]
} -result {7 5 {5 6 7 8}}

test best-walk-down "a pair over the target walks down until it brackets it" -setup {
    fresh
    fake_tester 9 10
    ladder_sweeps [linear 1.405 0.03]
} -body {
    list [search::best_code 1.62 27] [llength $::windows] [lsort -integer -unique [swept_codes]]
} -result {7 6 {7 8 9 10}}

test all-trips-ladder "the lower code of the pair in two windows, every other code in one" -setup {
    fresh
    fake_tester 7 8
    ladder_sweeps [linear 1.40 0.03]
} -body {
    set trips [search::all_trips 27]
    list [expr {[lmap trip $trips {format %.3f $trip}] eq [lmap trip [linear 1.40 0.03] {format %.3f $trip}]}] [swept_codes]
} -result {1 {7 7 8 6 5 4 3 2 1 0 9 10 11 12 13 14 15}}

test trip-read-then-below "a window after a reading that finds the trip below moves down from there" -setup {
    fresh
    set ::windows {}
    set ::answers [list [dict create status ok trip 1.70 rising 1.70 falling 1.70] [dict create status below]]
    proc ::search::sweep {code temp low high} {
        lappend ::windows [format %.3f [expr {($low + $high) / 2.0}]]
        if {[llength $::answers]} {
            set ::answers [lassign $::answers answer]
            return $answer
        }
        dict create status ok trip 1.6205 rising 1.6205 falling 1.6205
    }
} -body {
    list [format %.4f [search::trip 7 27 1.62]] $::windows
} -result {1.6205 {1.620 1.700 1.640 1.636}}

test chosen-reports "the chosen code and its trip point are reported and returned" -setup {
    fresh
    fake_tester 7 8
    ladder_sweeps [linear 1.40 0.03]
} -body {
    lassign [search::chosen 27] code trip
    list $code [format %.3f $trip] [llength $::windows]
} -output "best_code = 7\ntrip_v = 1.61\n" -result {7 1.610 3}

test chosen-read-again "the pair's first readings choose, and only the chosen code is read again about its trip" -setup {
    fresh
    fake_tester 7 8
    set ::windows {}
    proc ::search::sweep {code temp low high} {
        lappend ::windows [list $code $temp [format %.4f $low] [format %.4f $high]]
        set point [expr {1.40 + 0.03 * $code}]
        set trip [expr {$point - 0.3 * (($low + $high) / 2.0 - $point)}]
        dict create status ok trip $trip rising $trip falling $trip
    }
} -body {
    lassign [search::chosen 27] code trip
    set counts [lmap swept {7 8} {llength [lsearch -all -index 0 $::windows $swept]}]
    list $code [expr {abs($trip - 1.61) <= 0.001}] [expr {[lindex $counts 0] > 1}] [lindex $counts 1]
} -output "best_code = 7\ntrip_v = *\n" -match glob -result {7 1 1 1}

test chosen-other-temp "at 0 C the code chosen at 27 C is swept about the tester's place at 0 C, then about its trip" -setup {
    fresh
    fake_tester 7 8
    ladder_sweeps [linear 1.40 0.03]
} -body {
    search::chosen 0
    lsearch -all -inline -index 1 $::windows 0
} -output "best_code = 7\ntrip_v = 1.61\n" -result {{7 0 1.566 1.646} {7 0 1.570 1.650}}

# supply runs

test slow-fall-supply "settled at the top until the hold's end, 1 mV/us down to the bottom, held 200 us" -setup {
    fresh
    capture_simulate
} -body {
    lassign [search::slow_fall 7 27 1.8 1.0 1.5] wave start
    set points [dict get $::run points]
    list $wave [format %.4f $start] [format %.3f [supply_at [expr {$start - 5e-6}]]] \
        [format %.3f [supply_at [expr {$start + 100e-6}]]] [format %.3f [supply_at [expr {$start + 300e-6}]]] \
        [format %.2f [expr {([lindex $points end-1] - $start) * 1e6}]] [lindex $points end]
} -result {wave 0.2010 1.800 1.700 1.500 500.00 1.5}

test slow-fall-rate "2.5 mV/us reaches 1.55 V in 100 us and the bottom in 120 us" -setup {
    fresh
    capture_simulate
} -body {
    lassign [search::slow_fall 7 27 1.8 2.5 1.5] wave start
    list [format %.4f [supply_at [expr {$start + 100e-6}]]] [format %.4f [supply_at [expr {$start + 119e-6}]]] [format %.4f [supply_at [expr {$start + 120e-6}]]]
} -result {1.5500 1.5025 1.5000}

test slow-fall-corners "corners every 4 mV of the fall" -setup {
    fresh
    capture_simulate
} -body {
    lassign [search::slow_fall 7 27 1.8 2.5 1.5] wave start
    set values [lmap {t v} [dict get $::run points] {set v}]
    set widest 0.0
    foreach earlier [lrange $values 0 end-1] later [lrange $values 1 end] {
        if {$later < 1.8 && $earlier > 1.5} {
            set widest [expr {max($widest, $earlier - $later)}]
        }
    }
    format %.2f [expr {$widest * 1e3}]
} -result 4.00

test slow-fall-run "the run's name and a step of a 1000th of it" -setup {
    fresh ss
    capture_simulate
} -body {
    lassign [search::slow_fall 7 0 1.8 1.0 1.5] wave start
    list [dict get $::run name] [format %.4f $start] [format %.4f [dict get $::run stop]] [format %.4g [dict get $::run step]]
} -result {slow_fall_c07_1.8v_1mv_per_us 60.0010 60.0015 0.06}

test slow-fall-no-rate "a rate of 0 mV/us is refused" -setup {
    fresh
    capture_simulate
} -body {
    search::slow_fall 7 27 1.8 0 1.5
} -returnCodes error -result {search: fall rate '0' mV/us is not a positive number}

test slow-fall-rising "a negative or garbled rate is refused" -setup {
    fresh
    capture_simulate
} -body {
    list [catch {search::slow_fall 7 27 1.8 -1.0 1.5}] [catch {search::slow_fall 7 27 1.8 fast 1.5}] $::run
} -result {1 1 {}}

test slow-fall-bottom-above "a bottom above the top is refused" -setup {
    fresh
    capture_simulate
} -body {
    search::slow_fall 7 27 1.5 1.0 1.8
} -returnCodes error -result {search: fall from 1.5 V to 1.8 V does not fall}

test slow-fall-level "a bottom at the top is refused" -setup {
    fresh
    capture_simulate
} -body {
    search::slow_fall 7 27 1.8 1.0 1.8
} -returnCodes error -match glob -result {*does not fall}

test ramp-run "a ramp runs one settling hold past its end on steps of a 5000th" -setup {
    fresh ss
    capture_simulate
} -body {
    search::ramp 7 0 1e-3
    list [dict get $::run name] [format %.5f [dict get $::run stop]] [format %.3g [dict get $::run step]] [format %.3f [supply_at 0.5e-3]]
} -result {ramp_c07_1000us 60.00100 0.012 0.990}

test fall-run "a fall runs 200 us past its bottom on steps of a 2000th" -setup {
    fresh
    capture_simulate
} -body {
    search::fall 7 27 1.5
    list [dict get $::run name] [format %.6f [dict get $::run stop]] [format %.3g [dict get $::run step]] [format %.3f [supply_at 0.2010015]]
} -result {fall_c07_1.8v_1.5v 0.201203 0.000101 1.650}

test dropout-run "a dropout ramps back at 1.98 V/ms and runs a settling hold past the top" -setup {
    fresh
    capture_simulate
} -body {
    lassign [search::dropout 7 27 1.0 1e-3] wave back
    list $wave [format %.6f $back] [format %.5f [dict get $::run stop]] [format %.4g [dict get $::run step]] [format %.3f [supply_at [expr {$back + 0.25e-3}]]]
} -result {wave 0.202008 0.40250 0.0002013 1.495}

test dropout-fast-run "a fast dropout falls in 0.2 us, stays 10 us at 0 V and is back at 1.98 V 10 us later" -setup {
    fresh
    capture_simulate
} -body {
    lassign [search::dropout 7 27 0.0 10e-6 0.2e-6 10e-6] wave back
    set start [expr {$back - 10.2e-6}]
    list [dict get $::run name] [format %.3f [supply_at [expr {$start + 0.1e-6}]]] [format %.3f [supply_at [expr {$start + 0.2e-6}]]] \
        [format %.3f [supply_at [expr {$back + 5e-6}]]] [format %.3f [supply_at [expr {$back + 10e-6}]]]
} -result {dropout_c07_0v_10us 0.900 0.000 0.990 1.980}

# the longest time between two supply corners from one time to another, and the corners after a time
proc largest_gap {from to} {
    set times [lmap {t v} [dict get $::run points] {if {$t < $from || $t > $to} continue; set t}]
    set gap 0.0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        set gap [expr {max($gap, $b - $a)}]
    }
    format %.3g $gap
}

proc corners_after {time} {
    lmap {t v} [dict get $::run points] {if {$t <= $time} continue; format %.8g $t}
}

test startup-hold "a hold at ss and 0 C has a corner every 250 us through its first 0.3 s and none after but its end" -setup {
    fresh ss
    capture_simulate
} -body {
    search::hold 7 0 1.4 10e-6 0
    list [largest_gap 5e-3 0.3] [corners_after 0.3] [dict get $::run step]
} -result {0.00025 120.00001 0.024000002}

test startup-ramp "a ramp at ss and 0 C gets start-up corners from 0 V, one at tt on 40 us steps none" -setup {
    fresh ss
    capture_simulate
} -body {
    search::ramp 7 0 1e-3
    set ss [list [largest_gap 2e-3 0.3] [lindex [corners_after 0.3] 0]]
    set ::env(SIGNOFF_PROCESS) tt
    search::ramp 7 27 1e-3
    list {*}$ss [largest_gap 1e-3 1] [format %.3g [dict get $::run step]]
} -result {0.00025 60.001 0.199 4.02e-05}

test startup-dropout "a dropout's start-up corners begin where the supply returns, not at the first power-up" -setup {
    fresh
    capture_simulate
} -body {
    lassign [search::dropout 7 27 1.0 1e-3] wave back
    list [largest_gap $back 1] [largest_gap 1e-3 [expr {$back - 1e-3}]] [format %.3g [dict get $::run step]]
} -result {0.00025 0.2 0.000201}

test hold-run "a hold runs two settling holds on steps of a 5000th" -setup {
    fresh
    capture_simulate
} -body {
    search::hold 7 27 1.0 1e-4 1e-3
    list [dict get $::run name] [format %.4f [dict get $::run stop]] [format %.3g [dict get $::run step]]
} -result {hold_c07_1v 0.4001 8e-05}

cleanupTests
