source [file join [file dirname [info script]] search.tcl]

namespace eval slope {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # mid code, as in the function bench and the model's chain run: its column lies mid-ladder, with
    # a neighbour either side to read the selector's leak against
    variable code 8

    variable low 1.62
    variable high 1.98
    variable ramp 1e-3
    variable edge 5e-6

    # the power-up hold is two of the search's settling holds, which cover the ladder's taps' slow
    # tail. Four settling times a step also cover the held rails coming down after the falling step
    # (vquiet about 220 ms at ss_cold, vlogic about 20 ms at tt)
    variable powerup_count 4
    variable step_count 4
    variable shortest_powerup 10e-3
    variable shortest_hold 2e-3

    # longest ngspice step as a share of the run: the run time follows the step count, not the
    # simulated time
    variable run_steps 2000.0

    # drift window, a share of the step hold
    variable tail 0.25

    variable copies {vref vrefbuf vrefcopy}
    variable rails {vquiet vcolumns vlogic}
}

proc slope::columns {} {
    lmap column {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format dup%d $column}
}

proc slope::nodes {} {
    variable code
    variable copies
    variable rails
    list vsel {*}$copies tap$code {*}[columns] {*}$rails
}

proc slope::vector {node} {
    expr {$node eq "vdd" ? "v(vdd)" : "v(xdut.$node)"}
}

# reading and drift at a hold's end

proc slope::settled {times values end span} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "slope: [llength $times] times against [llength $values] values"
    }
    if {![measure::finite $end] || ![measure::finite $span] || $span <= 0} {
        error "slope: hold end '$end' and span '$span' are not a time and a positive length"
    }
    if {$end > [lindex $times end]} {
        error "slope: the hold ends at $end s, after the waveform's end at [lindex $times end] s"
    }
    set start [expr {$end - $span}]
    if {$start < [lindex $times 0]} {
        error "slope: the span from $start s starts before the waveform"
    }
    set inside 0
    foreach t $times {
        if {$t > $start && $t < $end} {
            incr inside
        }
    }
    if {$inside < 2} {
        error "slope: only $inside samples between $start and $end s, too few to judge a drift"
    }
    set value [measure::value_at $times $values $end]
    set drift [expr {$value - [measure::value_at $times $values $start]}]
    dict create value $value drift $drift
}

# every node at each hold's end

proc slope::readings {wave nodes ends span} {
    set times [dict get $wave time]
    set result [dict create]
    foreach node $nodes {
        set name [vector $node]
        if {![dict exists $wave $name]} {
            error "slope: the waveform has no $name"
        }
        set values {}
        set drifts {}
        foreach end $ends {
            set read [settled $times [dict get $wave $name] $end $span]
            lappend values [dict get $read value]
            lappend drifts [dict get $read drift]
        }
        dict set result $node [list $values $drifts]
    }
    return $result
}

# move per volt of VDD, mV/V

proc slope::mv_per_v {before after vdd_before vdd_after} {
    foreach value [list $before $after $vdd_before $vdd_after] {
        if {![measure::finite $value]} {
            error "slope: reading '$value' is not a number"
        }
    }
    set step [expr {$vdd_after - $vdd_before}]
    if {abs($step) < 0.01} {
        error "slope: VDD moved [format %.4g $step] V between the readings, too little for a slope"
    }
    expr {1000.0 * ($after - $before) / $step}
}

# up and down steps

proc slope::steps {values vdd} {
    if {[llength $values] != 3 || [llength $vdd] != 3} {
        error "slope: three readings needed, not '$values' against VDD '$vdd'"
    }
    lassign $values before top after
    lassign $vdd vdd_before vdd_top vdd_after
    list [mv_per_v $before $top $vdd_before $vdd_top] [mv_per_v $top $after $vdd_top $vdd_after]
}

# largest magnitude, sign kept

proc slope::larger {values} {
    if {![llength $values]} {
        error "slope: no figures to choose from"
    }
    set found [lindex $values 0]
    foreach value $values {
        if {![measure::finite $value]} {
            error "slope: figure '$value' is not a number"
        }
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# supply and hold ends

proc slope::supply {powerup hold} {
    variable low
    variable high
    variable ramp
    variable edge
    set first [expr {$ramp + $powerup}]
    set second [expr {$first + $edge + $hold}]
    set third [expr {$second + $edge + $hold}]
    set points [list 0 0 $ramp $low $first $low [expr {$first + $edge}] $high $second $high [expr {$second + $edge}] $low $third $low]
    list $points [list $first $second $third]
}

# one whole-circuit transient at the code

proc slope::simulate {name temp points stop longest} {
    variable code
    search::simulate $name $code $temp $points $stop [expr {$longest / 10.0}] [nodes] $longest
}

proc slope::main {} {
    variable code
    variable powerup_count
    variable step_count
    variable shortest_powerup
    variable shortest_hold
    variable run_steps
    variable tail
    variable edge
    set temp [search::setting TEMP]
    set settle [search::settled $temp]
    set powerup [expr {max($shortest_powerup, $powerup_count * $settle)}]
    set hold [expr {max($shortest_hold, $step_count * $settle)}]
    lassign [supply $powerup $hold] points ends
    set stop [expr {[lindex $ends end] + $edge}]
    set wave [simulate [format "slope_c%02d_t%s" $code $temp] $temp $points $stop [expr {$stop / $run_steps}]]
    set span [expr {$tail * $hold}]
    set read [readings $wave [list vdd {*}[nodes]] $ends $span]

    # selector: vsel less the selected column
    lassign [dict get $read vsel] vsel vsel_drifts
    lassign [dict get $read dup$code] selected selected_drifts
    dict set read selector [list [lmap a $vsel b $selected {expr {$a - $b}}] [lmap a $vsel_drifts b $selected_drifts {expr {$a - $b}}]]

    set vdd [lindex [dict get $read vdd] 0]
    set slopes [dict create]
    dict for {node pair} $read {
        if {$node ne "vdd"} {
            dict set slopes $node [steps [lindex $pair 0] $vdd]
        }
    }

    lassign [dict get $slopes vsel] up down
    search::report vsel_slope_mv_per_v [larger [list $up $down]]
    search::report vsel_up_mv_per_v $up
    search::report vsel_down_mv_per_v $down
    foreach node [list vref vrefbuf vrefcopy tap$code dup$code] {
        search::report ${node}_mv_per_v [larger [dict get $slopes $node]]
    }

    # other columns' largest
    set worst 0.0
    set worst_column ""
    foreach node [columns] {
        set figure [larger [dict get $slopes $node]]
        if {$node ne "dup$code" && ($worst_column eq "" || abs($figure) > abs($worst))} {
            set worst $figure
            set worst_column $node
        }
    }
    search::report other_dup_mv_per_v $worst

    # the selected column's excess over its neighbours is the off switches' leak, which reaches it
    # through the bus and leaves vsel less dup8 near zero
    set lift [lmap mine [dict get $slopes dup$code] below [dict get $slopes dup[expr {$code - 1}]] above [dict get $slopes dup[expr {$code + 1}]] {
        expr {$mine - ($below + $above) / 2.0}
    }]
    search::report selector_lift_mv_per_v [larger $lift]

    foreach node {vquiet vcolumns vlogic selector} {
        search::report ${node}_mv_per_v [larger [dict get $slopes $node]]
    }

    # settling
    search::report vsel_hold_drift_uv [expr {[larger $vsel_drifts] * 1e6}]
    puts [format "note: half the gap between the steps, what a steady creep of the chain gives: %.3g mV/V" [expr {($up - $down) / 2.0}]]
    puts [format "note: code %d, power-up hold %.4g ms, step holds %.4g ms; drift over the last %.4g ms of each hold in uV; other columns' largest is %s" \
        $code [expr {$powerup * 1e3}] [expr {$hold * 1e3}] [expr {$span * 1e3}] $worst_column]

    # readings and drifts
    dict for {node pair} $read {
        lassign $pair values drifts
        set cells [lmap value $values change $drifts {format "%.6f V %+9.2f" $value [expr {$change * 1e6}]}]
        puts [format "note: %-9s %s" $node [join $cells " | "]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    slope::main
}
