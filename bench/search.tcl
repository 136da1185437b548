# Whole-circuit transient runs for the command benches: trip points, the best code,
# start-up ramps and supply falls. Each run is a fresh ngspice deck in $SIGNOFF_DIR
# on the header and cell netlist that the sign-off tool gives for the corner. Every bench
# finds the code and the trips it needs itself and keeps nothing for another.

source [file join [file dirname [info script]] measure.tcl]

namespace eval search {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs 0
    variable trips
    variable pairs
    variable slopes
    variable boundaries
    variable readings_of
    array set readings_of {}
    array set trips {}
    array set pairs {}
    array set slopes {}
    array set boundaries {}

    # supply ramp from 0 V, then a hold for the reference side to settle. The hold is a count of the
    # tap chain's settling time, which leakage sets: the ladder's taps take longest, with a slow tail
    # whose time constant is about 10 s at ss and 0 C, 1 s at ss and 27 C and 50 ms at ss and 70 C.
    # After the hold, two of the times below, vsel - vdiv at a window's foot lies within 0.05 mV of
    # its level at the end of a run held there (runs of 0.2 to 20 s at the foot of the best code's
    # window at each process and 0, 27 and 70 C, at ss and 0 C 600 s, core extracted, vsel and vdiv
    # saved). Between and beyond those temperatures the time is exponential in temperature, piece
    # by piece. At ss the settled flag rises within the same time
    variable ramp 1e-3
    variable settle_count 2
    variable settled_at [dict create \
        tt [dict create 0 0.6 27 0.1 70 10e-3] \
        ss [dict create 0 30.0 27 2.0 70 0.15] \
        ff [dict create 0 50e-3 27 10e-3 70 3e-3]]
    variable shortest_hold 2e-3

    # every hold multiplied by this, to show that a trip read after the hold does not move with a
    # longer one (bench/settle.tcl); 1 in every other bench
    variable hold_factor 1.0

    # window about a centre, swept at 0.1 mV/us each way, and the windows tried before a code fails
    variable window 0.03
    variable rate 100.0
    variable attempts 6
    variable centred 0.003
    variable centring_error 0.001

    # the way down ends this far below the window's foot: the falling crossing lies up to 18 mV
    # under the rising one
    variable below 0.03

    # PWL corners on the sweep, on which ngspice steps, and the longest step elsewhere as a share
    # of the run
    variable sweep_interval 40e-6
    variable hold_steps 150.0

    # the start-up part of every run whose RSTN is read from a power-up (ramp, hold, dropout). After
    # its first 5 ms ngspice takes the longest step allowed, which its error control does not
    # shorten: on the 80 mV hold under the trip at ss and 0 C, RSTN pulsed high from 45 to 118 ms on
    # steps of 0.5 ms and stayed under 3 nV on steps of 250, 100 and 50 us (runs of 0.4 s, scratch,
    # doc/notes.md). Through the span a run whose longest step is longer than startup_longest gets
    # PWL corners startup_corner apart; ngspice cuts its step at every corner, and on corners 250 us
    # apart its longest step was 133 us (RSTN at most 3.4 nV). The span is twice the last pulse seen
    # there, at every corner
    variable startup_span 0.3
    variable startup_longest 150e-6
    variable startup_corner 250e-6

    # the typical step between codes at each process, for the first window of a code far from those
    # measured (trim and range at the corners, about 28, 26 and 30 mV)
    variable steps [dict create tt 0.028 ss 0.026 ff 0.030]

    # no window reaches below the detector's threshold (1.18 V at ss_cold) or above 2.2 V, beyond the
    # supply range, which the upper codes' trips pass at ff_hot
    variable coarse_low 1.22
    variable coarse_high 2.2

    # the tester's settle after a code change: a count of vsel's settling constant at 27 C (about
    # 35 us at tt, 0.45 ms at ss and 3 us at ff, sim tester runs with vsel saved), growing e times
    # every 18 K towards 0 C, and at least what the comparator takes with under 1 mV of overdrive
    variable code_settled_27 [dict create tt 35e-6 ss 0.45e-3 ff 3e-6]
    variable code_settle_kelvin 18.0
    variable code_settle_count 4
    variable shortest_code_settle 200e-6
    variable pin_edge 1e-6
}

proc search::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "search: SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc search::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc search::corner_temp {} {
    setting TEMP
}

proc search::settled {temp} {
    variable settled_at
    set process [setting PROCESS]
    if {![dict exists $settled_at $process]} {
        error "search: no settling time for process '$process'"
    }
    if {![measure::finite $temp]} {
        error "search: temperature '$temp' is not a number"
    }
    set table [lsort -real -stride 2 -index 0 [dict get $settled_at $process]]
    set temps [dict keys $table]
    # the piece whose ends lie about the temperature, else the end piece on that side
    set piece 0
    while {$piece < [llength $temps] - 2 && $temp > [lindex $temps $piece+1]} {
        incr piece
    }
    set t0 [lindex $temps $piece]
    set t1 [lindex $temps $piece+1]
    set s0 [dict get $table $t0]
    set s1 [dict get $table $t1]
    expr {$s0 * exp(log($s1 / $s0) * ($temp - $t0) / ($t1 - $t0))}
}

proc search::hold_time {temp} {
    variable settle_count
    variable shortest_hold
    variable hold_factor
    expr {$hold_factor * max($shortest_hold, $settle_count * [settled $temp])}
}

proc search::code_ties {code} {
    if {$code < 0 || $code > 15 || ![string is integer -strict $code]} {
        error "search: code $code lies outside 0 to 15"
    }
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
        lappend lines "rcode$bit code$bit $level 10k"
    }
    join $lines "\n"
}

# one transient of the whole circuit: supply as PWL pairs, waveform of VDD and RSTN back. The code
# is a number, whose pins are tied through 10 kOhm to VDD or VSS, or the lines that drive the pins

proc search::simulate {name code temp points stop {step ""} {saves {}} {longest ""}} {
    variable root
    variable runs
    incr runs
    set folder [setting DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set data [file join $folder $name.txt]
    set pwl [pwl_text $points]
    if {$step eq ""} {
        set step [expr {$stop / 1000.0}]
    }
    if {$longest eq ""} {
        set longest $step
    }
    set pins [expr {[string is integer -strict $code] ? [code_ties $code] : $code}]
    set vectors [list v(vdd) v(rstn) {*}[lmap node $saves {format v(xdut.%s) $node}]]

    set handle [open $deck w]
    puts $handle "* $name at $temp C"
    puts $handle ".include \"[setting HEADER]\""
    puts $handle ".include \"[setting NETLIST]\""
    puts $handle ".include \"$root/spice/dewtrip.spice\""
    puts $handle ".temp $temp"
    puts $handle "vsupply supply 0 pwl($pwl)"
    puts $handle "rsupply supply vdd 100"
    puts $handle "xdut vdd 0 code0 code1 code2 code3 rstn dewtrip"
    puts $handle $pins
    puts $handle "cload rstn 0 1p"
    puts $handle ".save [join $vectors { }]"
    puts $handle ".tran [format %.4g $step] [format %.12g $stop] 0 [format %.4g $longest]"
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    puts $handle "option numdgt=9"
    puts $handle "run"
    puts $handle "wrdata $data [join $vectors { }]"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    file delete -force $data
    run_ngspice $deck $log
    measure::read_wave $data $vectors
}

# PWL pairs as continued lines of eight pairs

proc search::pwl_text {points} {
    set pairs {}
    foreach {t v} $points {
        lappend pairs "[format %.9g $t] [format %.9g $v]"
    }
    set lines {}
    for {set i 0} {$i < [llength $pairs]} {incr i 8} {
        lappend lines [join [lrange $pairs $i [expr {$i + 7}]] " "]
    }
    join $lines "\n+ "
}

# the tester's search: one power-up to the target and a hold, then the code pins, driven through
# 10 kOhm from the tester's level, step from code 0 to code 15, each held for a settle of several of
# vsel's settling constants at the run's process and temperature. RSTN read at the end of each code
# gives the pair of codes whose trips lie either side of the target

proc search::code_settle {temp} {
    variable code_settled_27
    variable code_settle_count
    variable code_settle_kelvin
    variable shortest_code_settle
    set process [setting PROCESS]
    if {![dict exists $code_settled_27 $process]} {
        error "search: no code settling time for process '$process'"
    }
    set settled [expr {[dict get $code_settled_27 $process] * exp((27.0 - $temp) / $code_settle_kelvin)}]
    expr {max($shortest_code_settle, $code_settle_count * $settled)}
}

# the pins' drive: code 0 through the power-up and the hold, then one code more every settle, each
# edge taking the tester's edge time. Returns the deck lines and the times of the code changes

proc search::tester_pins {start settle level} {
    variable pin_edge
    set changes {}
    for {set code 1} {$code < 16} {incr code} {
        lappend changes [expr {$start + ($code - 1) * $settle}]
    }
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set points [list 0 0]
        set previous 0
        foreach time $changes code [lrange {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0 end] {
            set value [expr {($code >> $bit) & 1 ? $level : 0.0}]
            if {$value != $previous} {
                lappend points $time $previous [expr {$time + $pin_edge}] $value
                set previous $value
            }
        }
        lappend lines "vpin$bit pin$bit 0 pwl([pwl_text $points])"
        lappend lines "rcode$bit pin$bit code$bit 10k"
    }
    list [join $lines "\n"] $changes
}

proc search::tester {temp {saves {}}} {
    variable ramp
    variable pairs
    variable boundaries
    if {[info exists pairs($temp)]} {
        return $pairs($temp)
    }
    set level [target]
    set start [expr {$ramp + [hold_time $temp]}]
    set settle [code_settle $temp]
    lassign [tester_pins $start $settle $level] pins changes
    set stop [expr {[lindex $changes end] + $settle}]
    set points [list 0 0 $ramp $level $stop $level]
    set points [dense $points $start $stop [expr {$settle / 4.0}]]
    set wave [simulate [format "tester_t%s" $temp] $pins $temp $points $stop "" $saves]
    set read [measure::tester_reads $wave $changes $stop]
    report tester_pulses [dict get $read pulses]
    set levels [dict get $read levels]
    set pair [measure::tester_pair $levels]
    set boundaries($temp) [expr {[lsearch -exact $levels 0] < 0 ? 16 : [lsearch -exact $levels 0]}]
    puts "note: tester at $temp C read RSTN [join [dict get $read levels] {}] for codes 0 to 15, pair [join $pair { and }]"
    set pairs($temp) $pair
}

# one batch run of a deck; a failed run or an error in its log stops the bench, else the log's text.
# A measure named in may_fail may fail

proc search::run_ngspice {deck log {may_fail {}}} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "search: ngspice failed on $deck ($message); see $log"
    }
    set text [read_text $log]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error: measure\s+(\S+)} $line -> name] && $name in $may_fail} {
            continue
        }
        foreach pattern {{^\s*(Error|ERROR|Fatal)\y} {Timestep too small} {simulation\(s\) aborted} {^\s*error:}} {
            if {[regexp $pattern $line]} {
                error "search: ngspice reported '[string trim $line]' on $deck; see $log"
            }
        }
    }
    return $text
}

# extra PWL corners every interval from one time to another, on the same straight pieces. ngspice
# puts a breakpoint at every corner, so the steps stay short there while a long hold elsewhere runs
# on coarse steps

proc search::dense {points from to interval} {
    set times {}
    set values {}
    foreach {t v} $points {
        lappend times $t
        lappend values $v
    }
    set extra {}
    for {set t $from} {$t < $to} {set t [expr {$t + $interval}]} {
        if {$t > [lindex $times 0] && $t < [lindex $times end]} {
            lappend extra [list $t [measure::value_at $times $values $t]]
        }
    }
    foreach {t v} $points {
        lappend extra [list $t $v]
    }
    set result {}
    set last -Inf
    foreach pair [lsort -real -index 0 $extra] {
        lassign $pair t v
        if {$t - $last > 1e-12} {
            lappend result $t $v
            set last $t
        }
    }
    return $result
}

# PWL corners through the start-up span that begins at a power-up, up to the run's end, where the
# run's longest step is longer than the start-up allows

proc search::startup {points from stop step} {
    variable startup_span
    variable startup_longest
    variable startup_corner
    if {$step <= $startup_longest} {
        return $points
    }
    dense $points $from [expr {min($stop, $from + $startup_span)}] $startup_corner
}

# one window: ramp to the window's foot, hold, sweep up to its top and back down below the foot

proc search::sweep {code temp low high} {
    variable ramp
    variable hold_factor
    variable rate
    variable below
    variable sweep_interval
    variable hold_steps
    set start [expr {$ramp + [hold_time $temp]}]
    set top [expr {$start + ($high - $low) / $rate}]
    set turn [expr {$top + 50e-6}]
    set bottom [expr {$low - $below}]
    set stop [expr {$turn + ($high - $bottom) / $rate}]
    set points [dense [list 0 0 $ramp $low $start $low $top $high $turn $high $stop $bottom] $start $stop $sweep_interval]
    set name [format "trip_c%02d_t%s_%.1f" $code $temp [expr {($low + $high) * 500.0}]]
    if {$hold_factor != 1.0} {
        append name [format "_hold%gx" $hold_factor]
    }
    # the longest step is that of the run with the plain hold, so that a longer hold changes only
    # the hold: at ss and 0 C a step ten times longer or shorter moves the trip by about 2 mV
    set plain [expr {$stop - [hold_time $temp] * (1.0 - 1.0 / $hold_factor)}]
    set step [expr {$plain / $hold_steps}]
    measure::trip [simulate $name $code $temp $points $stop $step {} $step] $start
}

# trip point of one code in a window of fixed half-height about a centre. A window that the trip
# lies outside moves one and a half half-heights that way, so that the new window overlaps the old
# by a quarter: a trip just past the old window's top would otherwise sit at the new window's foot,
# where the comparator hovers near balance through the whole hold (at ss and 0 C such a run took
# over 20 minutes, against half a minute). Where two neighbouring windows each put the trip in the
# other, the window between them is swept. At ss and 0 C the rails' junctions couple the sweep
# into the chain, which the node cannot pull out within the sweep: each half's crossing moves with
# its distance from the window's end, and the trip moves about 0.3 mV per mV of the window's place.
# A trip read off its window's centre is read again in a window centred on it, or on the fixed
# point that the last two readings give (search::centred says when a reading is taken). A window
# held at the foot or the ceiling of the sweeps takes its reading as it is

proc search::trip {code temp centre {first 0}} {
    variable trips
    variable readings_of
    variable window
    variable coarse_low
    variable coarse_high
    variable attempts
    set key $temp,$code
    if {[info exists trips($key)]} {
        return $trips($key)
    }
    if {[info exists readings_of($key)]} {
        set readings $readings_of($key)
    } else {
        if {![measure::finite $centre]} {
            error "search: code $code at $temp C has no window centre ('$centre')"
        }
        set centre [expr {$centre + [centre_shift]}]
        set readings {}
    }
    set tried {}
    set statuses {}
    set attempt 0
    set read [llength $readings]
    while 1 {
        if {$read} {
            set trip [lindex $readings end 1]
            if {$first} {
                return $trip
            }
            if {[taken $temp $readings]} {
                set trips($key) $trip
                return $trip
            }
            set centre [next_centre $readings]
        }
        if {[incr attempt] > $attempts} {
            break
        }
        set low [expr {max($centre - $window, $coarse_low)}]
        set high [expr {min($centre + $window, $coarse_high)}]
        set centre [expr {($low + $high) / 2.0}]
        set found [sweep $code $temp $low $high]
        set status [dict get $found status]
        lappend tried [format "%.4f to %.4f V %s" $low $high $status]
        set read [expr {$status eq "ok"}]
        if {$read} {
            lappend readings [list $centre [dict get $found trip] $low $high]
            set readings_of($key) $readings
            learn_slope $temp $readings
            continue
        }
        if {($status eq "below" && $low <= $coarse_low) || ($status eq "above" && $high >= $coarse_high)} {
            break
        }
        set move [expr {$status eq "below" ? -1.5 * $window : 1.5 * $window}]
        if {[llength $statuses] && [lindex $statuses end] ne $status} {
            set move [expr {$move / 2.0}]
        }
        lappend statuses $status
        set centre [expr {$centre + $move}]
    }
    error "search: code $code at $temp C has no centred trip point in the windows [join $tried {, }]"
}

# the last reading is taken when it is centred, or when the next window would be the same one,
# held at the foot or the ceiling of the sweeps

proc search::taken {temp readings} {
    variable window
    variable coarse_low
    variable coarse_high
    lassign [lindex $readings end] centre trip low high
    set next [next_centre $readings]
    set same [expr {abs(max($next - $window, $coarse_low) - $low) < 1e-9
        && abs(min($next + $window, $coarse_high) - $high) < 1e-9}]
    expr {[centred $temp $centre $trip] || $same}
}

# a trip read in a window is taken once it lies within the centring tolerance of the window's
# centre, or, where two readings of a code at this temperature have given the trip's slope against
# the centre, once that slope puts it within the centring error of the fixed point

proc search::centred {temp centre trip} {
    variable slopes
    variable centred
    variable centring_error
    if {abs($trip - $centre) <= $centred} {
        return 1
    }
    if {![info exists slopes($temp)]} {
        return 0
    }
    set slope $slopes($temp)
    expr {abs($slope * ($trip - $centre)) / (1.0 - $slope) <= $centring_error}
}

proc search::learn_slope {temp readings} {
    variable slopes
    if {[llength $readings] < 2} {
        return
    }
    lassign [lindex $readings end-1] c0 t0
    lassign [lindex $readings end] c1 t1
    if {abs($c1 - $c0) < 0.002} {
        return
    }
    set slope [expr {($t1 - $t0) / ($c1 - $c0)}]
    if {$slope < 0.8} {
        set slopes($temp) $slope
    }
}

# the next centre after a trip read off its window's centre: the trip itself, or where the line
# through the last two readings meets trip = centre

proc search::next_centre {readings} {
    lassign [lindex $readings end] centre trip
    if {[llength $readings] < 2} {
        return $trip
    }
    lassign [lindex $readings end-1] previous_centre previous_trip
    if {$centre == $previous_centre} {
        return $trip
    }
    set slope [expr {($trip - $previous_trip) / ($centre - $previous_centre)}]
    if {$slope > 0.8} {
        return $trip
    }
    set fixed [expr {($trip - $slope * $centre) / (1.0 - $slope)}]
    expr {min(max($fixed, $trip - 0.03), $trip + 0.03)}
}

# every window moved by a fixed amount, to show that a trip does not depend on the window's place
# (make window-shift); none in the sign-off

proc search::centre_shift {} {
    if {![info exists ::env(DEWTRIP_CENTRE_SHIFT_MV)] || $::env(DEWTRIP_CENTRE_SHIFT_MV) eq ""} {
        return 0.0
    }
    set shift $::env(DEWTRIP_CENTRE_SHIFT_MV)
    if {![measure::finite $shift] || abs($shift) > 100} {
        error "search: DEWTRIP_CENTRE_SHIFT_MV is '$shift', not a shift of at most 100 mV"
    }
    expr {$shift / 1000.0}
}

# the first window's centre: the line through the trips known at this temperature (the process's
# typical step from a lone one), else at 27 C the code's trip or first reading there, else the
# tester's reads at this temperature with the typical step. Away from 27 C the tester runs at the
# run's own temperature rather than the 27 C trip being taken: at ss and 0 C the settled trip lies
# up to 90 mV under the 27 C one, and a window whose foot the trip falls through during the hold
# holds the comparator near balance for many minutes (doc/notes.md, The searches away from 27 C
# waited on a window's foot). The tester's reads put the window within about half a step

proc search::centre {code temp} {
    variable trips
    variable readings_of
    variable steps
    set step [dict get $steps [setting PROCESS]]
    set known {}
    foreach key [array names trips $temp,*] {
        lappend known [list [lindex [split $key ,] 1] $trips($key)]
    }
    if {[llength $known] >= 2} {
        set known [lsort -integer -index 0 $known]
        set nearest [lsort -real -index 2 [lmap pair $known {list {*}$pair [expr {abs([lindex $pair 0] - $code)}]}]]
        lassign [lindex $nearest 0] c0 t0
        lassign [lindex $nearest 1] c1 t1
        return [expr {$t0 + ($t1 - $t0) * ($code - $c0) / double($c1 - $c0)}]
    }
    if {[llength $known] == 1} {
        lassign [lindex $known 0] c0 t0
        return [expr {$t0 + $step * ($code - $c0)}]
    }
    if {$temp == 27 && [info exists readings_of(27,$code)]} {
        return [lindex $readings_of(27,$code) end 1]
    }
    tester_centre $code $temp
}

# a code's place from the tester's reads at this temperature: the first code that reads low trips
# about half a step above the target

proc search::tester_centre {code temp} {
    variable steps
    variable boundaries
    tester $temp
    expr {[target] + [dict get $steps [setting PROCESS]] * ($code - $boundaries($temp) + 0.5)}
}

# a taken trip read again after a hold a factor longer, in the window that it was taken in, so that
# only the hold differs. A trip that the longer hold moves out of that window is searched afresh
# under the longer hold, starting about the taken trip; the plain hold's trip and readings are kept

proc search::trip_after_longer_hold {code temp factor} {
    variable trips
    variable readings_of
    variable hold_factor
    set key $temp,$code
    if {![info exists trips($key)]} {
        error "search: code $code at $temp C has no trip taken yet to read again"
    }
    lassign [lindex $readings_of($key) end] centre taken low high
    set kept $hold_factor
    set hold_factor [expr {$kept * $factor}]
    try {
        set found [sweep $code $temp $low $high]
        if {[dict get $found status] eq "ok"} {
            return [dict get $found trip]
        }
        puts "note: after the longer hold code $code at $temp C trips [dict get $found status]\
            [format "%.4f to %.4f V" $low $high], so it is searched afresh"
        set plain [list $trips($key) $readings_of($key)]
        unset trips($key) readings_of($key)
        try {
            return [trip $code $temp $taken]
        } finally {
            lassign $plain trips($key) readings_of($key)
        }
    } finally {
        set hold_factor $kept
    }
}

# every code's trip at one temperature: the tester's pair first, then the codes outwards from it

proc search::all_trips {temp} {
    lassign [tester $temp] low high
    trip $low $temp [tester_centre $low $temp]
    trip $high $temp [centre $high $temp]
    for {set code [expr {$low - 1}]} {$code >= 0} {incr code -1} {
        trip $code $temp [centre $code $temp]
    }
    for {set code [expr {$high + 1}]} {$code < 16} {incr code} {
        trip $code $temp [centre $code $temp]
    }
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {trip $code $temp ""}
}

# the code whose trip lies nearest the target: the tester's pair swept in windows about the target,
# and a code further out only while the pair does not bracket it. The first reading of each code
# decides; the chosen code is read again about its trip where a bench needs that trip

proc search::best_code {target temp} {
    lassign [tester $temp] low
    while 1 {
        set high [expr {$low + 1}]
        set pair [list [trip $low $temp $target 1] [trip $high $temp $target 1]]
        if {[lindex $pair 0] > $target && $low > 0} {
            incr low -1
        } elseif {[lindex $pair 1] < $target && $high < 15} {
            incr low
        } else {
            break
        }
    }
    expr {$low + [measure::best_code $pair $target]}
}

proc search::target {} {
    return 1.62
}

# the code chosen at 27 C and its trip point at the run's temperature, both reported

proc search::chosen {temp} {
    set code [best_code [target] 27]
    set trip [trip $code $temp [centre $code $temp]]
    report best_code $code
    report trip_v $trip
    list $code $trip
}

proc search::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# start-up ramp from 0 V to 1.98 V, held at the top for a settling hold, so a release that waits
# for the reference side at ss and 0 C is still seen. The hold runs on steps of a 5000th of the run
# after the start-up span

proc search::ramp {code temp seconds} {
    set stop [expr {$seconds + max(1e-3, [hold_time $temp])}]
    set step [expr {min($seconds / 200.0, 1e-6)}]
    set points [dense [dense [list 0 0 $seconds 1.98 $stop 1.98] 0 $seconds $step] $seconds [expr {$seconds + 1e-3}] 2e-6]
    set longest [expr {max($step, $stop / 5000.0)}]
    set points [startup $points 0 $stop $longest]
    simulate [format "ramp_c%02d_%gus" $code [expr {$seconds * 1e6}]] $code $temp $points $stop $longest
}

# supply fall from a top level to a lower one at 0.1 V/us, after settling at the top

proc search::fall {code temp bottom {top 1.8}} {
    variable ramp
    set start [expr {$ramp + [hold_time $temp]}]
    set end [expr {$start + ($top - $bottom) / 1e5}]
    set stop [expr {$end + 200e-6}]
    set points [dense [list 0 0 $ramp $top $start $top $end $bottom $stop $bottom] [expr {$start - 10e-6}] $stop 0.2e-6]
    simulate [format "fall_c%02d_%gv_%gv" $code $top $bottom] $code $temp $points $stop [expr {max(0.2e-6, $stop / 2000.0)}]
}

# settled at a top level, a fall at a rate in mV/us down to a bottom level, held for 200 us. PWL
# corners every 4 mV of the fall, as on the trip sweeps. Returns the wave and the time at which the
# fall starts

proc search::slow_fall {code temp top rate bottom} {
    variable ramp
    if {![measure::finite $rate] || $rate <= 0} {
        error "search: fall rate '$rate' mV/us is not a positive number"
    }
    if {$bottom >= $top} {
        error "search: fall from $top V to $bottom V does not fall"
    }
    set start [expr {$ramp + [hold_time $temp]}]
    set end [expr {$start + ($top - $bottom) / ($rate * 1e3)}]
    set stop [expr {$end + 200e-6}]
    set points [list 0 0 $ramp $top $start $top $end $bottom $stop $bottom]
    set points [dense $points [expr {$start - 10e-6}] $stop [expr {4e-3 / ($rate * 1e3)}]]
    set name [format "slow_fall_c%02d_%gv_%gmv_per_us" $code $top $rate]
    list [simulate $name $code $temp $points $stop [expr {$stop / 1000.0}]] $start
}

# settled at 1.8 V, a drop to a bottom level held for a while, then a ramp back to 1.98 V; the run
# goes on for a settling hold after the ramp. The drop runs at 0.1 V/us and the ramp at 1.98 V/ms
# unless their lengths are given. Returns the wave and the time at which the ramp back starts

proc search::dropout {code temp bottom length {fall ""} {rise ""}} {
    variable ramp
    if {$fall eq ""} {
        set fall [expr {(1.8 - $bottom) / 1e5}]
    }
    if {$rise eq ""} {
        set rise [expr {(1.98 - $bottom) / 1.98e3}]
    }
    set start [expr {$ramp + [hold_time $temp]}]
    set low [expr {$start + $fall}]
    set back [expr {$low + $length}]
    set top [expr {$back + $rise}]
    set stop [expr {$top + max(1e-3, [hold_time $temp])}]
    set points [list 0 0 $ramp 1.8 $start 1.8 $low $bottom $back $bottom $top 1.98 $stop 1.98]
    set points [dense $points [expr {$start - 10e-6}] [expr {$top + 0.5e-3}] [expr {min(2e-6, $rise / 10.0)}]]
    set longest [expr {max(2e-6, $stop / 2000.0)}]
    set points [startup $points $back $stop $longest]
    set name [format "dropout_c%02d_%gv_%gus" $code $bottom [expr {$rise * 1e6}]]
    set wave [simulate $name $code $temp $points $stop $longest]
    list $wave $back
}

# fast ramp to a level below the trip point, then a long hold there, at least two settling holds

proc search::hold {code temp level seconds length} {
    set stop [expr {$seconds + max($length, 2 * [hold_time $temp])}]
    set points [dense [list 0 0 $seconds $level $stop $level] 0 [expr {min($stop, 5e-3)}] 2e-6]
    set longest [expr {max(1e-6, $stop / 5000.0)}]
    set points [startup $points 0 $stop $longest]
    simulate [format "hold_c%02d_%gv" $code $level] $code $temp $points $stop $longest
}
