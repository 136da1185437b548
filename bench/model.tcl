# parameters of the real-number model from block runs at 0, 27 and 70 C, then the model against the
# transistors at four codes at the run's temperature
source [file join [file dirname [info script]] search.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable codes {1 5 10 14}
    variable temps {0 27 70}

    # the chain is held at three levels that span the codes' trip points at every corner. Taps and
    # columns are read at the middle one, the target
    variable levels {1.4 1.62 1.9}
    variable reference 1

    # the chain runs with the mid code selected; the selector's lift is the same for every code
    variable chain_code 8

    # comparator inputs: the slow triangle moves vdiv as the trip sweep's 0.1 mV/us moves VDD, the
    # rising ramp as the 1 ms start-up does and the falling one as the brown-out fall at 0.1 V/us
    variable slow_rate 20.0
    variable rise_rate 400.0
    variable fall_rate 20000.0
    variable span 0.01
}

# the top without its output stage, so every block sees its own neighbours as loads

proc model::chain_subckt {} {
    variable root
    set text [search::read_text [file join $root spice dewtrip.spice]]
    if {![regexp {(?s)\.subckt dewtrip vdd vss code0 code1 code2 code3 rstn\n(.*?)\n\.ends dewtrip} $text -> body]} {
        error "model: no subcircuit dewtrip with the top's ports in spice/dewtrip.spice"
    }
    set lines {}
    set dropped 0
    foreach line [split $body "\n"] {
        if {[regexp {^xoutput\s} $line]} {
            incr dropped
            continue
        }
        if {[regexp {^cw_rstn\s} $line]} {
            continue
        }
        lappend lines $line
    }
    if {$dropped != 1} {
        error "model: the top has $dropped output stages, not one"
    }
    return ".subckt dewtrip_chain vdd vss code0 code1 code2 code3\n[join $lines \n]\n.ends dewtrip_chain"
}

proc model::node_list {} {
    set nodes {vref vrefcopy vrefbuf vsel vdiv}
    for {set k 0} {$k < 16} {incr k} {
        lappend nodes tap$k dup$k
    }
    return $nodes
}

# one control block line per figure: ngspice prints each as "name = value"

proc model::find_lines {nodes time suffix} {
    set lines {}
    foreach node $nodes {
        lappend lines "meas tran ${node}_$suffix find v(xchain.$node) at=[format %.9g $time]"
    }
    lappend lines "meas tran vdd_$suffix find v(vdd) at=[format %.9g $time]"
    return $lines
}

proc model::figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [measure::finite $value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc model::need {found names context} {
    foreach name $names {
        if {![dict exists $found $name]} {
            error "model: $context printed no $name"
        }
    }
}

# chain: one run a level, each a 1 ms ramp from 0 V and a hold, as the trip search's window foot
# sees it, because at the hold's end the taps still remember how the supply got there (about 1 mV
# higher after a creep from 1.4 V to 1.62 V than after a ramp from 0 V, at tt). The middle run ends
# in a brown-out fall

proc model::chain {temp} {
    variable levels
    variable reference
    set found [dict create hold [search::hold_time $temp]]
    set index 0
    foreach level $levels {
        set found [dict merge $found [chain_run $temp $level $index [expr {$index == $reference}]]]
        incr index
    }

    # the chain is certified again from scratch once gfok or the settled flag falls; at ss and 0 C
    # the detector alone holds gfok through the fall (the replica empties the slow copy instead)
    set falls [lmap name {gfok_fall_v vrefok_fall_v} {
        expr {[dict exists $found $name] ? [dict get $found $name] : -Inf}
    }]
    if {[tcl::mathfunc::max {*}$falls] == -Inf} {
        error "model: neither gfok nor the settled flag fell on the chain's fall at $temp C"
    }
    dict set found certified_fall_v [tcl::mathfunc::max {*}$falls]
    return $found
}

proc model::chain_run {temp level index with_fall} {
    variable chain_code
    set hold [search::hold_time $temp]
    set end [expr {1e-3 + $hold}]
    set points [list 0 0 1e-3 $level $end $level]
    set stop $end
    if {$with_fall} {
        set fall [expr {$end + ($level - 0.5) / 1e5}]
        set stop [expr {$fall + 100e-6}]
        lappend points $fall 0.5 $stop 0.5
        set points [search::dense $points [expr {$end - 10e-6}] $stop 1e-6]
    }
    set points [search::dense $points 0 1e-3 5e-6]
    set pwl {}
    foreach {t v} $points {
        lappend pwl "[format %.9g $t] [format %.9g $v]"
    }

    set folder [search::setting DIR]
    set name chain_t${temp}_l$index
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* $name: the trip chain at $temp C, held at [format %.4f $level] V"
    puts $handle ".include \"[search::setting HEADER]\""
    puts $handle ".include \"[search::setting NETLIST]\""
    puts $handle [chain_subckt]
    puts $handle ".temp $temp"
    puts $handle "vsupply supply 0 pwl([join $pwl { }])"
    puts $handle "rsupply supply vdd 100"
    puts $handle "xchain vdd 0 code0 code1 code2 code3 dewtrip_chain"
    puts $handle [search::code_ties $chain_code]
    set saved [lmap node [list {*}[node_list] gfok vrefok stop] {string cat "v(xchain." $node ")"}]
    puts $handle ".save v(vdd) [join $saved { }]"
    puts $handle ".tran [format %.4g [expr {$stop / 1000.0}]] [format %.9g $stop] 0 [format %.4g [expr {$stop / 1000.0}]]"
    puts $handle ".control"
    puts $handle "set numdgt=9"
    puts $handle "run"
    puts $handle [join [find_lines [node_list] $end l$index] "\n"]
    set names {}
    foreach node [list vdd {*}[node_list]] {
        lappend names ${node}_l$index
    }
    if {$with_fall} {
        puts $handle "let half = 0.5 * v(vdd)"
        puts $handle "meas tran gfok_rise_v find v(vdd) when v(xchain.gfok)=half rise=1"
        puts $handle "meas tran gfok_rise_t when v(xchain.gfok)=half rise=1"
        puts $handle "meas tran vrefok_rise_t when v(xchain.vrefok)=half rise=last to=[format %.9g $end]"
        puts $handle "meas tran stop_rise_t when v(xchain.stop)=half rise=last to=[format %.9g $end]"
        puts $handle "meas tran gfok_fall_v find v(vdd) when v(xchain.gfok)=half fall=1 from=[format %.9g $end]"
        puts $handle "meas tran vrefok_fall_v find v(vdd) when v(xchain.vrefok)=half fall=1 from=[format %.9g $end]"
        lappend names gfok_rise_v gfok_rise_t vrefok_rise_t stop_rise_t
    }
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    set found [figures [search::run_ngspice $deck [file join $folder $name.log] {gfok_fall_v vrefok_fall_v}]]
    need $found $names "the chain at $temp C and $level V"
    return $found
}

# comparator with its bias and the output stage: offset from a slow triangle, delays from ramps

proc model::comparator {temp common} {
    variable levels
    variable reference
    set level [lindex $levels $reference]
    variable slow_rate
    variable rise_rate
    variable fall_rate
    variable span
    set start 3e-3
    set slow [expr {2 * $span / $slow_rate}]
    set peak [expr {$start + $slow}]
    set valley [expr {$peak + $slow}]
    set rise_start [expr {$valley + 200e-6}]
    set rise_end [expr {$rise_start + 2 * $span / $rise_rate}]
    set fall_start [expr {$rise_end + 200e-6}]
    set fall_end [expr {$fall_start + 2 * $span / $fall_rate}]
    set stop [expr {$fall_end + 200e-6}]
    set low [expr {$common - $span}]
    set high [expr {$common + $span}]
    set points [list 0 $low $start $low $peak $high $valley $low $rise_start $low $rise_end $high \
        $fall_start $high $fall_end $low $stop $low]
    set pwl {}
    foreach {t v} [search::dense $points $start $stop 5e-6] {
        lappend pwl "[format %.9g $t] [format %.9g $v]"
    }

    set folder [search::setting DIR]
    set name comparator_t$temp
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* $name: comparator and output stage at $temp C, inn at [format %.4f $common] V"
    puts $handle ".include \"[search::setting HEADER]\""
    puts $handle ".include \"[search::setting NETLIST]\""
    puts $handle ".temp $temp"
    puts $handle "vsupply supply 0 pwl(0 0 1e-3 $level)"
    puts $handle "rsupply supply vdd 100"
    puts $handle "xbias vdd 0 nbias pbias start dewtrip_bias"
    puts $handle "xcomparator vdd 0 inp inn nbias pbias cmp dewtrip_comparator"
    puts $handle "xoutput vdd 0 cmp vdd vdd vdd rstn dewtrip_output"
    puts $handle "cload rstn 0 1p"
    puts $handle "vinn inn_source 0 [format %.9g $common]"
    puts $handle "rinn inn_source inn 1meg"
    puts $handle "cinn inn 0 100f"
    puts $handle "vinp inp_source 0 pwl([join $pwl { }])"
    puts $handle "rinp inp_source inp 10k"
    puts $handle "cinp inp 0 2f"
    puts $handle ".save v(vdd) v(inp_source) v(inn_source) v(rstn)"
    puts $handle ".tran 0.5u [format %.9g $stop] 0 2u"
    puts $handle ".control"
    puts $handle "set numdgt=9"
    puts $handle "run"
    puts $handle "let half = 0.5 * v(vdd)"
    puts $handle "let difference = v(inp_source) - v(inn_source)"
    puts $handle "meas tran slow_up find difference when v(rstn)=half rise=1 from=[format %.9g $start] to=[format %.9g $peak]"
    puts $handle "meas tran slow_down find difference when v(rstn)=half fall=1 from=[format %.9g $peak] to=[format %.9g $valley]"
    puts $handle "meas tran rise_t when v(rstn)=half rise=1 from=[format %.9g $rise_start]"
    puts $handle "meas tran fall_t when v(rstn)=half fall=1 from=[format %.9g $fall_start]"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    set found [figures [search::run_ngspice $deck [file join $folder $name.log]]]
    need $found {slow_up slow_down rise_t fall_t} "the comparator at $temp C"
    response $found $span $rise_start $fall_start
}

# offset: mean input difference at RSTN's two crossings on the slow triangle. Delays: from the
# input passing that offset on each ramp to RSTN's crossing

proc model::response {found span rise_start fall_start} {
    variable rise_rate
    variable fall_rate
    set offset [expr {([dict get $found slow_up] + [dict get $found slow_down]) / 2.0}]
    set rise_cross [expr {$rise_start + ($offset + $span) / $rise_rate}]
    set fall_cross [expr {$fall_start + ($span - $offset) / $fall_rate}]
    set delay_rise [expr {[dict get $found rise_t] - $rise_cross}]
    set delay_fall [expr {[dict get $found fall_t] - $fall_cross}]
    if {$delay_rise <= 0 || $delay_fall <= 0} {
        error "model: the comparator answers before its input crosses (rise [format %.3g $delay_rise] s, fall [format %.3g $delay_fall] s)"
    }
    dict create offset $offset delay_rise $delay_rise delay_fall $delay_fall
}

# exact quadratic through three points, as coefficients of powers of x - centre

proc model::fit3 {xs ys centre} {
    if {[llength $xs] != 3 || [llength $ys] != 3} {
        error "model: a quadratic needs three points, not [llength $xs]"
    }
    lassign [lmap x $xs {expr {$x - $centre}}] x0 x1 x2
    lassign $ys y0 y1 y2
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set c2 [expr {($d12 - $d01) / ($x2 - $x0)}]
    set c1 [expr {$d01 - $c2 * ($x0 + $x1)}]
    set c0 [expr {$y0 - $c1 * $x0 - $c2 * $x0 * $x0}]
    list $c0 $c1 $c2
}

# least-squares line through points {x y}

proc model::line {points} {
    set n [llength $points]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set gain [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    list $gain [expr {($sy - $gain * $sx) / $n}]
}

proc model::unselected {} {
    variable chain_code
    set codes {}
    for {set k 0} {$k < 16} {incr k} {
        if {$k != $chain_code} {
            lappend codes $k
        }
    }
    return $codes
}

# the model's parameters from the block runs, one dict a temperature

proc model::parameters {chains comparators corner_temp} {
    variable temps
    variable reference
    variable chain_code
    set here [lsearch -exact $temps $corner_temp]
    if {$here < 0} {
        error "model: the run's temperature $corner_temp C is not one of the block runs' ($temps)"
    }
    set at "_l$reference"
    set parameters [dict create]

    foreach temp $temps chain $chains comparator $comparators {
        lappend vref [dict get $chain vref$at]
        lappend buffer [expr {[dict get $chain vrefbuf$at] - [dict get $chain vref$at]}]
        set pairs {}
        foreach k [unselected] {
            lappend pairs [list [dict get $chain tap$k$at] [dict get $chain dup$k$at]]
        }
        lappend gains [lindex [line $pairs] 0]

        # vsel against vdd about the middle level. The divider's own bow against its ratio counts
        # with the chain's, since both move the trip
        set middle [dict get $chain vdd$at]
        set divider_here [expr {[dict get $chain vdiv$at] / $middle}]
        lappend divider $divider_here
        set supplies {}
        set effective {}
        foreach index {0 1 2} {
            set supply [dict get $chain vdd_l$index]
            lappend supplies $supply
            lappend effective [expr {[dict get $chain vsel_l$index] - ([dict get $chain vdiv_l$index] - $divider_here * $supply)}]
        }
        lassign [fit3 $supplies $effective $middle] -> slope bow
        lappend slopes $slope
        lappend bows $bow
        lappend middles $middle

        lappend offset [dict get $comparator offset]
        lappend delay_rise [dict get $comparator delay_rise]
        lappend delay_fall [dict get $comparator delay_fall]
        lappend detector_rise [dict get $chain gfok_rise_v]
        lappend detector_fall [dict get $chain certified_fall_v]
        set certified [expr {max([dict get $chain vrefok_rise_t], [dict get $chain stop_rise_t])}]
        lappend settle [expr {max(1e-6, $certified - [dict get $chain gfok_rise_t])}]
    }

    # one gain, each temperature with its own offset. The selected column carries the selector's
    # leakage, so it stays out of the fit and gives the lift instead
    set column_gain [lindex $gains $here]
    foreach chain $chains {
        set sum 0.0
        foreach k [unselected] {
            set sum [expr {$sum + [dict get $chain dup$k$at] - $column_gain * [dict get $chain tap$k$at]}]
        }
        set intercept [expr {$sum / 15.0}]
        lappend column $intercept
        set expected [expr {$column_gain * [dict get $chain tap$chain_code$at] + $intercept}]
        lappend lift [expr {[dict get $chain vsel$at] - $expected}]
    }

    foreach name {vref buffer column lift slope bow divider offset} list {vref buffer column lift slopes bows divider offset} {
        lassign [fit3 $temps [set $list] 27.0] c0 c1 c2
        dict set parameters ${name}_c0 $c0
        dict set parameters ${name}_c1 $c1
        dict set parameters ${name}_c2 $c2
    }

    # figures without a temperature law are taken at the run's own temperature
    set chain [lindex $chains $here]
    for {set k 0} {$k < 16} {incr k} {
        dict set parameters ratio$k [expr {[dict get $chain tap$k$at] / [dict get $chain vrefbuf$at]}]
    }
    dict set parameters column_gain $column_gain
    dict set parameters level [lindex $middles $here]
    foreach name {delay_rise delay_fall detector_rise detector_fall} {
        dict set parameters $name [lindex [set $name] $here]
    }

    # settling time is leakage-bound, so its logarithm is fitted as a line in temperature
    set points {}
    foreach temp $temps time $settle {
        lappend points [list [expr {27.0 - $temp}] [expr {log($time)}]]
    }
    lassign [line $points] per_kelvin intercept
    dict set parameters settle_27 [expr {exp($intercept)}]
    dict set parameters settle_kelvin [expr {$per_kelvin > 1e-6 ? 1.0 / $per_kelvin : 1e6}]
    return $parameters
}

proc model::write_parameters {path parameters corner} {
    set names {vref_c0 vref_c1 vref_c2 buffer_c0 buffer_c1 buffer_c2}
    for {set k 0} {$k < 16} {incr k} {
        lappend names ratio$k
    }
    lappend names column_gain column_c0 column_c1 column_c2 lift_c0 lift_c1 lift_c2 \
        slope_c0 slope_c1 slope_c2 bow_c0 bow_c1 bow_c2 level \
        divider_c0 divider_c1 divider_c2 offset_c0 offset_c1 offset_c2 delay_rise delay_fall \
        detector_rise detector_fall settle_27 settle_kelvin
    set handle [open $path w]
    puts $handle "# written by bench/model.tcl at $corner"
    foreach name $names {
        puts $handle [format "%s %.9g" $name [dict get $parameters $name]]
    }
    close $handle
}

# the model's trips in Icarus, swept over the coarse window of the transistor search

proc model::model_trips {params parameters codes temp hold} {
    variable root
    set folder [search::setting DIR]
    set program [file join $folder model_trip.vvp]
    set log [file join $folder model_trip.log]
    if {[catch {exec iverilog -g2012 -Wall -c [file join $root model dewtrip.f] -o $program \
            [file join $root bench model_trip.sv] >& [file join $folder model_compile.log]} message]} {
        error "model: iverilog failed ($message); see [file join $folder model_compile.log]"
    }
    # the sweep starts above the model's detector and after its settling time
    set low [expr {max($search::coarse_low, [dict get $parameters detector_rise] + 0.02)}]
    set high $search::coarse_high
    set settle [expr {[dict get $parameters settle_27] * exp((27.0 - $temp) / [dict get $parameters settle_kelvin])}]
    set hold [expr {max($hold, 2.0 * $settle)}]
    if {[catch {exec vvp -n $program +params=$params +codes=[join $codes ,] +temp=$temp \
            +low=$low +high=$high +hold=$hold >& $log} message]} {
        error "model: vvp failed ($message); see $log"
    }
    set trips [dict create]
    foreach line [split [search::read_text $log] "\n"] {
        if {[regexp {^model_trip_c(\d+) = (\S+)$} $line -> code value] && [measure::finite $value]} {
            dict set trips $code $value
        }
    }
    foreach code $codes {
        if {![dict exists $trips $code]} {
            error "model: the model printed no trip for code $code; see $log"
        }
    }
    return $trips
}

# whole-circuit trips at the run's temperature, never fed into the fit; each window is centred on
# the model's trip of its code

proc model::main {} {
    variable reference
    variable temps
    variable codes
    variable chain_code
    set corner [search::setting CORNER]
    set temp [search::corner_temp]
    set folder [search::setting DIR]

    set chains {}
    set comparators {}
    foreach block_temp $temps {
        set chain [chain $block_temp]
        lappend chains $chain
        lappend comparators [comparator $block_temp [dict get $chain vsel_l$reference]]
    }
    set parameters [parameters $chains $comparators $temp]
    set path [file join $folder dewtrip.params]
    write_parameters $path $parameters $corner
    foreach name {vref_c0 slope_c0 bow_c0 divider_c0 offset_c0 column_gain delay_rise delay_fall detector_rise settle_27} {
        search::report $name [dict get $parameters $name]
    }

    set worst 0.0
    set modelled [model_trips $path $parameters $codes $temp [search::hold_time $temp]]
    foreach code $codes {
        set model [dict get $modelled $code]
        set trip [search::trip $code $temp $model]
        set error [expr {($model - $trip) * 1000.0}]
        search::report trip_c$code $trip
        search::report model_trip_c$code $model
        search::report error_c${code}_mv $error
        set worst [expr {max($worst, abs($error))}]
    }
    search::report worst_error_mv $worst
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    model::main
}
