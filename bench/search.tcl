# Whole-circuit transient runs for the command benches: trip points, the best code,
# start-up ramps and supply falls. Each run is a fresh ngspice deck in $SIGNOFF_DIR
# on the header and cell netlist that the sign-off tool gives for the corner.

source [file join [file dirname [info script]] measure.tcl]

namespace eval search {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs 0
    variable trips
    variable roughs
    array set trips {}
    array set roughs {}

    # supply ramp from 0 V, then a hold for the reference side to settle. The hold is a count of the
    # ladder's settling constant at each process at 27 C (about 6 ms at tt), which leakage sets: it
    # grows about 4.5 times from 27 C to 0 C. At ss the settled flag rises within the same time
    variable ramp 1e-3
    variable settle_count 2
    variable settled_27 [dict create tt 6e-3 ss 27e-3 ff 0.6e-3]
    variable settle_kelvin 18.0
    variable shortest_hold 2e-3

    # window around a predicted trip, swept at 0.1 mV/us each way
    variable window 0.025
    variable rate 100.0

    # first sweep over the whole code range when nothing is known yet
    # the sweep runs above the 1.98 V supply range so that the step rows reach every code at ff_hot,
    # where the upper codes trip beyond it. Its foot lies above the detector's threshold (1.18 V at
    # ss_cold), so the precharge ends during the hold, and it rises at the windows' rate, because
    # at ss a faster rise outruns the settled flag by up to 0.3 V. It falls back at the fast rate,
    # with PWL corners every 2 mV where the windows have them every 0.5 mV
    variable coarse_low 1.22
    variable coarse_high 2.2
    variable coarse_back 1000.0

    # benches on the same netlist and corner share the chosen code through build/search. A waiting
    # bench looks for the record every 2 s, up to 3600 times
    variable shared_folder [file join build search]
    variable shared_polls 3600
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

proc search::hold_time {temp} {
    variable settle_count
    variable settled_27
    variable settle_kelvin
    variable shortest_hold
    set process [setting PROCESS]
    if {![dict exists $settled_27 $process]} {
        error "search: no settling time for process '$process'"
    }
    set settled [expr {[dict get $settled_27 $process] * exp((27.0 - $temp) / $settle_kelvin)}]
    expr {max($shortest_hold, $settle_count * $settled)}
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

# one transient of the whole circuit: supply as PWL pairs, waveform of VDD and RSTN back

proc search::simulate {name code temp points stop {step ""}} {
    variable root
    variable runs
    incr runs
    set folder [setting DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set data [file join $folder $name.txt]
    set pairs {}
    foreach {t v} $points {
        lappend pairs "[format %.9g $t] [format %.9g $v]"
    }
    set pwl {}
    for {set i 0} {$i < [llength $pairs]} {incr i 8} {
        lappend pwl [join [lrange $pairs $i [expr {$i + 7}]] " "]
    }
    set pwl [join $pwl "\n+ "]
    if {$step eq ""} {
        set step [expr {$stop / 1000.0}]
    }

    set handle [open $deck w]
    puts $handle "* $name: code $code at $temp C"
    puts $handle ".include \"[setting HEADER]\""
    puts $handle ".include \"[setting NETLIST]\""
    puts $handle ".include \"$root/spice/dewtrip.spice\""
    puts $handle ".temp $temp"
    puts $handle "vsupply supply 0 pwl($pwl)"
    puts $handle "rsupply supply vdd 100"
    puts $handle "xdut vdd 0 code0 code1 code2 code3 rstn dewtrip"
    puts $handle [code_ties $code]
    puts $handle "cload rstn 0 1p"
    puts $handle ".save v(vdd) v(rstn)"
    puts $handle ".tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $step]"
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    puts $handle "option numdgt=9"
    puts $handle "run"
    puts $handle "wrdata $data v(vdd) v(rstn)"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    file delete -force $data
    run_ngspice $deck $log
    measure::read_wave $data {v(vdd) v(rstn)}
}

# one batch run of a deck; a failed run or an error in its log stops the bench, else the log's text

proc search::run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "search: ngspice failed on $deck ($message); see $log"
    }
    set text [read_text $log]
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*error:}} {
        if {[regexp $pattern $text found]} {
            error "search: ngspice reported '$found' on $deck; see $log"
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

# trip point of one code: ramp to the window's foot, settle, sweep up and down. The way down runs
# 0.1 V below the foot of the way up, because the reference side follows a falling supply more
# readily than a rising one and the falling crossing lies lower

proc search::sweep {code temp low high rate {back ""} {interval 5e-6}} {
    variable ramp
    if {$back eq ""} {
        set back $rate
    }
    set start [expr {$ramp + [hold_time $temp]}]
    set top [expr {$start + ($high - $low) / $rate}]
    set turn [expr {$top + 50e-6}]
    set bottom [expr {$low - 0.1}]
    set stop [expr {$turn + ($high - $bottom) / $back}]
    set points [dense [list 0 0 $ramp $low $start $low $top $high $turn $high $stop $bottom] $start $stop $interval]
    set name [format "trip_c%02d_t%s_%.0f_%.0f" $code $temp [expr {$low * 1e3}] [expr {$high * 1e3}]]
    measure::trip [simulate $name $code $temp $points $stop] $start
}

# the coarse sweep's rising crossing: its way down starts from 2.2 V, so the detector's sag path
# pulls RSTN low about 0.5 V below that peak, above most falling trips

proc search::rough {code temp} {
    variable roughs
    variable rate
    variable coarse_low
    variable coarse_high
    variable coarse_back
    if {[info exists roughs($temp,$code)]} {
        return $roughs($temp,$code)
    }
    set found [sweep $code $temp $coarse_low $coarse_high $rate $coarse_back 20e-6]
    if {[dict get $found status] ne "ok"} {
        error "search: code $code has no trip point between $coarse_low and $coarse_high V at $temp C ([dict get $found status])"
    }
    set roughs($temp,$code) [dict get $found rising]
}

proc search::trip {code temp} {
    variable trips
    variable window
    variable coarse_low
    variable coarse_high
    variable rate
    if {[info exists trips($temp,$code)]} {
        return $trips($temp,$code)
    }

    set guess [predict $code $temp]
    if {$guess eq ""} {
        set guess [rough $code $temp]
    }

    # windows step 1.6 widths the way the trip lies, twice as far while the way holds and half as
    # far once it has turned. At ss and 0 C the coarse rise lies up to 0.25 V above the trip, because
    # the rail's rise at 0.1 V/ms lifts vsel by junction injection there
    set stride [expr {1.6 * $window}]
    set last ""
    set turned 0
    for {set attempt 0} {$attempt < 8} {incr attempt} {
        set low [expr {$guess - $window}]
        set high [expr {min($guess + $window, $coarse_high)}]
        set found [sweep $code $temp $low $high $rate]
        set status [dict get $found status]
        if {$status eq "ok"} {
            set trips($temp,$code) [dict get $found trip]
            return $trips($temp,$code)
        }
        if {$last ne "" && $status ne $last} {
            set turned 1
            set stride [expr {$stride / 2.0}]
        } elseif {$last ne "" && !$turned} {
            set stride [expr {$stride * 2.0}]
        }
        set last $status
        set guess [expr {$status eq "below" ? $guess - $stride : $guess + $stride}]
        set guess [expr {max($guess, $coarse_low + $window)}]
    }
    error "search: code $code at $temp C left every window around its prediction"
}

# linear prediction from the codes already measured at this temperature, or else from their
# coarse sweeps

proc search::predict {code temp} {
    variable trips
    variable roughs
    foreach name {trips roughs} {
        set known {}
        foreach key [array names $name $temp,*] {
            lappend known [list [lindex [split $key ,] 1] [set ${name}($key)]]
        }
        if {[llength $known] >= 2} {
            break
        }
    }
    if {[llength $known] < 2} {
        return ""
    }
    set known [lsort -integer -index 0 $known]
    lassign [lindex $known 0] c0 t0
    lassign [lindex $known end] c1 t1
    expr {$t0 + ($t1 - $t0) * ($code - $c0) / double($c1 - $c0)}
}

# the code whose trip lies nearest the target: both end codes from their coarse sweeps, then the
# pair around the interpolated crossing, stepping on until the pair brackets the target

proc search::best_code {target temp} {
    set first [rough 0 $temp]
    set last [rough 15 $temp]
    if {$target <= $first} {
        return 0
    }
    if {$target >= $last} {
        return 15
    }
    set low [expr {int(floor(15.0 * ($target - $first) / ($last - $first)))}]
    set low [expr {min(max($low, 0), 14)}]
    while 1 {
        set high [expr {$low + 1}]
        if {[trip $low $temp] > $target && $low > 0} {
            incr low -1
        } elseif {[trip $high $temp] < $target && $high < 15} {
            incr low
        } else {
            break
        }
    }
    set pair [list [trip $low $temp] [trip $high $temp]]
    expr {$low + [measure::best_code $pair $target]}
}

proc search::target {} {
    return 1.62
}

# the code chosen at 27 C and its trip point at the run's temperature, both reported

proc search::chosen {temp} {
    lassign [shared chosen_t$temp {
        set code [best_code [target] 27]
        list $code [trip $code $temp]
    }] code trip
    report best_code $code
    report trip_v $trip
    list $code $trip
}

# what a shared search depends on: the corner's header without the bench's own parameters, the
# cells, the top and these scripts. Comment lines name the bench and are left out

proc search::shared_key {name} {
    variable root
    set text $name
    foreach line [split [read_text [setting HEADER]] "\n"] {
        if {[string match "\\**" $line]} {
            continue
        }
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> parameter]
                && [string toupper $parameter] ne "VDD"
                && [info exists ::env(SIGNOFF_[string toupper $parameter])]} {
            continue
        }
        append text "\n" $line
    }
    foreach path [list [setting NETLIST] [file join $root spice dewtrip.spice] \
            [file join $root bench search.tcl] [file join $root bench measure.tcl]] {
        foreach line [split [read_text $path] "\n"] {
            if {![string match "\\**" $line]} {
                append text "\n" $line
            }
        }
    }
    lindex [exec sha256sum << $text] 0
}

# the first bench to ask runs the script and writes its two numbers with its run folder; the others
# wait for that record. A lock names the searching process, and a lock whose process has gone is
# taken over, so a search that failed is run again by the next bench and fails there in its own log

proc search::shared {name script} {
    variable shared_folder
    variable shared_polls
    set folder [file join [pwd] $shared_folder]
    file mkdir $folder
    set record [file join $folder [shared_key $name]]
    set lock $record.lock

    for {set poll 0} {$poll < $shared_polls} {incr poll} {
        if {[file exists $record]} {
            return [shared_read $record $name]
        }
        if {![catch {open $lock {WRONLY CREAT EXCL}} handle]} {
            puts $handle [pid]
            close $handle
            if {[catch {uplevel 1 $script} value options]} {
                file delete -force $lock
                return -options $options $value
            }
            if {![shared_pair $value]} {
                file delete -force $lock
                error "search: shared search $name gave '$value', not two numbers"
            }
            set handle [open $record.part w]
            puts $handle $value
            puts $handle [setting DIR]
            close $handle
            file rename -force $record.part $record
            file delete -force $lock
            return $value
        }
        if {![catch {string trim [read_text $lock]} owner] && [string is integer -strict $owner]
                && ![file exists /proc/$owner]} {
            file delete -force $lock
            continue
        }
        after 2000
    }
    error "search: no record of $name after $shared_polls looks at $record"
}

proc search::shared_pair {value} {
    expr {[llength $value] == 2 && [measure::finite [lindex $value 0]] && [measure::finite [lindex $value 1]]}
}

proc search::shared_read {record name} {
    set lines [split [string trim [read_text $record]] "\n"]
    set value [lindex $lines 0]
    if {[llength $lines] != 2 || ![shared_pair $value]} {
        error "search: shared record $record of $name is garbled: '[join $lines { | }]'"
    }
    set handle [open [file join [setting DIR] shared.txt] a]
    puts $handle "$name: $value from the search in [lindex $lines 1]"
    close $handle
    return $value
}

proc search::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# start-up ramp from 0 V to 1.98 V, held at the top

# the run goes on for two settling holds after the ramp, so a release that waits for the
# reference side at ss and 0 C is still seen

proc search::ramp {code temp seconds} {
    set stop [expr {$seconds + max(1e-3, 2 * [hold_time $temp])}]
    set step [expr {min($seconds / 200.0, 1e-6)}]
    set points [dense [dense [list 0 0 $seconds 1.98 $stop 1.98] 0 $seconds $step] $seconds [expr {$seconds + 1e-3}] 2e-6]
    simulate [format "ramp_c%02d_%gus" $code [expr {$seconds * 1e6}]] $code $temp $points $stop [expr {max($step, $stop / 20000.0)}]
}

# supply fall from a top level to a lower one at 0.1 V/us, after settling at the top

proc search::fall {code temp bottom {top 1.8}} {
    variable ramp
    set start [expr {$ramp + [hold_time $temp]}]
    set end [expr {$start + ($top - $bottom) / 1e5}]
    set stop [expr {$end + 200e-6}]
    set points [dense [list 0 0 $ramp $top $start $top $end $bottom $stop $bottom] [expr {$start - 10e-6}] $stop 0.2e-6]
    simulate [format "fall_c%02d_%gv_%gv" $code $top $bottom] $code $temp $points $stop [expr {max(0.2e-6, $stop / 20000.0)}]
}

# settled at 1.8 V, a drop at 0.1 V/us to a bottom level held for a while, then the 1 ms ramp back
# to 1.98 V; the run goes on for a settling hold after the ramp. Returns the wave and the time
# at which the ramp back starts

proc search::dropout {code temp bottom length} {
    variable ramp
    set start [expr {$ramp + [hold_time $temp]}]
    set low [expr {$start + (1.8 - $bottom) / 1e5}]
    set back [expr {$low + $length}]
    set top [expr {$back + (1.98 - $bottom) / 1.98e3}]
    set stop [expr {$top + max(1e-3, [hold_time $temp])}]
    set points [list 0 0 $ramp 1.8 $start 1.8 $low $bottom $back $bottom $top 1.98 $stop 1.98]
    set points [dense $points [expr {$start - 10e-6}] [expr {$top + 0.5e-3}] 2e-6]
    set wave [simulate [format "dropout_c%02d_%gv" $code $bottom] $code $temp $points $stop [expr {max(2e-6, $stop / 20000.0)}]]
    list $wave $back
}

# fast ramp to a level below the trip point, then a long hold there, at least two settling holds

proc search::hold {code temp level seconds length} {
    set stop [expr {$seconds + max($length, 2 * [hold_time $temp])}]
    set points [dense [list 0 0 $seconds $level $stop $level] 0 [expr {min($stop, 5e-3)}] 2e-6]
    simulate [format "hold_c%02d_%gv" $code $level] $code $temp $points $stop [expr {max(1e-6, $stop / 20000.0)}]
}
