# Measurements on waveforms written by ngspice's wrdata (wr_singlescale, wr_vecnames)
# and on lists of trip points. Every procedure raises an error on input it cannot judge.

namespace eval measure {
    namespace export *
}

proc measure::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}
}

# waveform files

proc measure::read_wave {path names} {
    if {![file readable $path]} {
        error "measure: no waveform file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two samples"
    }

    set header [string tolower [lindex $lines 0]]
    set columns {}
    foreach name [list time {*}$names] {
        set index [lsearch -exact $header [string tolower $name]]
        if {$index < 0} {
            error "measure: $path has no column $name"
        }
        lappend columns $index
    }

    set wave [dict create]
    foreach name [list time {*}$names] {
        dict set wave $name {}
    }
    set last -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $header]} {
            error "measure: $path line $row has [llength $line] fields, the header [llength $header]"
        }
        foreach name [list time {*}$names] index $columns {
            set value [lindex $line $index]
            if {![finite $value]} {
                error "measure: $path line $row: $name is '$value', not a number"
            }
            dict lappend wave $name $value
        }
        set time [lindex $line [lindex $columns 0]]
        if {$time < $last} {
            error "measure: $path line $row: time runs backwards"
        }
        set last $time
    }
    return $wave
}

# crossings of a - b through zero, linearly interpolated: a list of {time fraction index}

proc measure::crossings {times a b direction {after -Inf}} {
    set found {}
    set previous {}
    foreach t $times x $a y $b {
        set difference [expr {$x - $y}]
        if {$previous ne "" && $t > $after} {
            lassign $previous t0 d0
            set rising [expr {$d0 < 0 && $difference >= 0}]
            set falling [expr {$d0 > 0 && $difference <= 0}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                set share [expr {$d0 / ($d0 - $difference)}]
                lappend found [expr {$t0 + $share * ($t - $t0)}]
            }
        }
        set previous [list $t $difference]
    }
    return $found
}

proc measure::value_at {times values time} {
    set previous {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$previous eq ""} {
                return $v
            }
            lassign $previous t0 v0
            if {$t == $t0} {
                return $v
            }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    error "measure: time $time lies after the waveform's end"
}

proc measure::scaled {values factor} {
    lmap value $values {expr {$value * $factor}}
}

# trip point: the mean of the VDD levels at which RSTN crosses VDD/2 rising and then falling,
# both after the time given. Status below: RSTN already high when the window opens;
# above: RSTN never rose in it.

proc measure::trip {wave after} {
    set times [dict get $wave time]
    set vdd [dict get $wave v(vdd)]
    set rstn [dict get $wave v(rstn)]
    set half [scaled $vdd 0.5]

    set start [value_at $times $rstn $after]
    if {$start > [value_at $times $half $after]} {
        return [dict create status below]
    }
    set ups [crossings $times $rstn $half rise $after]
    if {![llength $ups]} {
        return [dict create status above]
    }
    set up [lindex $ups 0]
    set downs [crossings $times $rstn $half fall $up]
    if {![llength $downs]} {
        error "measure: RSTN rose at [format %.4g $up] s but never fell on the way down"
    }
    set down [lindex $downs 0]
    set rising [value_at $times $vdd $up]
    set falling [value_at $times $vdd $down]
    return [dict create status ok trip [expr {($rising + $falling) / 2.0}] rising $rising falling $falling]
}

# the tester's reads: RSTN against VDD/2 at the end of each code, the first code read at the first
# change. A code that leaves RSTN where it was must not cross VDD/2, and one that moves it must cross
# once; every crossing more counts as a pulse

proc measure::tester_reads {wave changes stop} {
    set times [dict get $wave time]
    set rstn [dict get $wave v(rstn)]
    set half [scaled [dict get $wave v(vdd)] 0.5]
    if {![llength $changes]} {
        error "measure: no code change to read at"
    }
    set last -Inf
    foreach time [list {*}$changes $stop] {
        if {![finite $time] || $time <= $last} {
            error "measure: the code changes and the stop must rise, not '$changes' and '$stop'"
        }
        set last $time
    }
    if {[lindex $times end] < $stop * (1 - 1e-9)} {
        error "measure: the waveform ends at [lindex $times end] s, before the tester's last read at $stop s"
    }
    set reads [list {*}$changes [lindex $times end]]
    set levels {}
    foreach time $reads {
        lappend levels [expr {[value_at $times $rstn $time] > [value_at $times $half $time] ? 1 : 0}]
    }
    set pulses 0
    for {set k 1} {$k < [llength $reads]} {incr k} {
        set from [lindex $reads [expr {$k - 1}]]
        set to [lindex $reads $k]
        set count 0
        foreach direction {rise fall} {
            foreach time [crossings $times $rstn $half $direction $from] {
                if {$time > $from && $time <= $to} {
                    incr count
                }
            }
        }
        set moved [expr {[lindex $levels $k] != [lindex $levels [expr {$k - 1}]]}]
        incr pulses [expr {($count - $moved + 1) / 2}]
    }
    dict create levels $levels pulses $pulses
}

# the pair either side of the first code that reads low: codes 0 and 1 where every code reads low,
# codes 14 and 15 where every code reads high

proc measure::tester_pair {levels} {
    if {[llength $levels] != 16} {
        error "measure: [llength $levels] tester reads, not 16"
    }
    foreach level $levels {
        if {$level ni {0 1}} {
            error "measure: tester read '$level' is neither 0 nor 1"
        }
    }
    set first [lsearch -exact $levels 0]
    if {$first < 0} {
        return {14 15}
    }
    if {$first == 0} {
        return {0 1}
    }
    list [expr {$first - 1}] $first
}

# start-up and response figures

# highest RSTN (mV) after a time while VDD lies 50 mV or more below the trip point, so a hold exactly
# 50 mV under it counts whole

proc measure::early_rstn_mv {wave trip {after -Inf}} {
    set highest -Inf
    set counted 0
    foreach t [dict get $wave time] v [dict get $wave v(vdd)] r [dict get $wave v(rstn)] {
        if {$t >= $after && $v <= $trip - 0.05} {
            set highest [expr {max($highest, $r)}]
            incr counted
        }
    }
    if {!$counted} {
        error "measure: VDD never lies 50 mV below the trip point [format %.4f $trip] V after [format %.4g $after] s"
    }
    return [expr {$highest * 1000.0}]
}

proc measure::release_over_mv {wave trip} {
    set times [dict get $wave time]
    set vdd [dict get $wave v(vdd)]
    set ups [crossings $times [dict get $wave v(rstn)] [scaled $vdd 0.9] rise]
    if {![llength $ups]} {
        error "measure: RSTN never passes 90% of VDD"
    }
    return [expr {([value_at $times $vdd [lindex $ups 0]] - $trip) * 1000.0}]
}

proc measure::fall_delay_us {wave trip} {
    set times [dict get $wave time]
    set vdd [dict get $wave v(vdd)]
    set level [lrepeat [llength $times] $trip]
    set crossed [crossings $times $vdd $level fall]
    if {![llength $crossed]} {
        error "measure: VDD never falls through the trip point [format %.4f $trip] V"
    }
    set start [lindex $crossed 0]
    set low [crossings $times [dict get $wave v(rstn)] [scaled $vdd 0.1] fall [expr {$start - 1e-12}]]
    if {[value_at $times [dict get $wave v(rstn)] $start] < 0.1 * [value_at $times $vdd $start]} {
        error "measure: RSTN is already below 10% of VDD when VDD crosses the trip point"
    }
    if {![llength $low]} {
        error "measure: RSTN never falls below 10% of VDD after the crossing"
    }
    return [expr {([lindex $low 0] - $start) * 1e6}]
}

# the VDD level at which RSTN first falls through VDD/2 after a time, with RSTN high then

proc measure::falling_level {wave after} {
    set times [dict get $wave time]
    set vdd [dict get $wave v(vdd)]
    set rstn [dict get $wave v(rstn)]
    set half [scaled $vdd 0.5]
    if {[value_at $times $rstn $after] <= [value_at $times $half $after]} {
        error "measure: RSTN is not high when the fall starts at [format %.4g $after] s"
    }
    set downs [crossings $times $rstn $half fall $after]
    if {![llength $downs]} {
        error "measure: RSTN never falls after [format %.4g $after] s"
    }
    value_at $times $vdd [lindex $downs 0]
}

# how far a falling level misses the trip point, in mV: above it at once, below it only past what
# the response time allows at the fall's rate

proc measure::fall_trip_error_mv {level trip allowance_mv} {
    foreach value [list $level $trip $allowance_mv] {
        if {![finite $value]} {
            error "measure: '$value' is not a number"
        }
    }
    if {$allowance_mv < 0} {
        error "measure: allowance $allowance_mv mV is negative"
    }
    set offset [expr {($level - $trip) * 1000.0}]
    expr {$offset >= 0 ? $offset : -$offset - $allowance_mv}
}

# figures of a list of trip points, one a code from code 0 upwards

proc measure::check_trips {trips} {
    if {[llength $trips] < 2} {
        error "measure: fewer than two trip points"
    }
    foreach trip $trips {
        if {![finite $trip]} {
            error "measure: trip point '$trip' is not a number"
        }
    }
}

proc measure::steps_mv {trips} {
    check_trips $trips
    set steps {}
    foreach low [lrange $trips 0 end-1] high [lrange $trips 1 end] {
        lappend steps [expr {($high - $low) * 1000.0}]
    }
    return $steps
}

proc measure::min_step_mv {trips} {
    tcl::mathfunc::min {*}[steps_mv $trips]
}

proc measure::max_step_mv {trips} {
    tcl::mathfunc::max {*}[steps_mv $trips]
}

proc measure::code_range_mv {trips} {
    check_trips $trips
    expr {([lindex $trips end] - [lindex $trips 0]) * 1000.0}
}

proc measure::best_code {trips target} {
    check_trips $trips
    set best 0
    set code 0
    foreach trip $trips {
        if {abs($trip - $target) < abs([lindex $trips $best] - $target)} {
            set best $code
        }
        incr code
    }
    return $best
}

proc measure::margin_mv {low high target} {
    check_trips [list $low $high]
    expr {min($target - $low, $high - $target) * 1000.0}
}

proc measure::peak_to_peak_mv {values} {
    check_trips $values
    expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) * 1000.0}
}
