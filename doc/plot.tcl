#!/usr/bin/env tclsh
# usage: tclsh doc/plot.tcl ?-out folder? ?-plots trim,drift,ramp,fall? folder ?folder ...?
# each folder is a sign-off output folder, its spec folder, or one bench's run folder

source [file join [file dirname [file normalize [info script]]] .. bench measure.tcl]

namespace eval plot {
    variable here [file dirname [file normalize [info script]]]
    variable corners {ss_cold tt ff_hot}
    variable colours [dict create ss_cold #1f5fbf tt #202020 ff_hot #c03020]

    # plot windows
    variable fall_before 20e-6
    variable fall_after 80e-6
    variable ramp_length 1e-3
    variable ramp_shortest 2e-3
}

proc plot::read_text {path} {
    if {![file readable $path]} {
        error "plot: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# run folders

# a command bench's run folder holds the header that signoff wrote for it, whose first line names
# the point (corner, changed conditions, mismatch sample)

proc plot::run_of {folder} {
    set lines [split [read_text [file join $folder header.spice]] "\n"]
    if {![regexp {^\*\s+(\w+)(.*)$} [lindex $lines 0] -> corner rest]} {
        error "plot: [file join $folder header.spice] does not begin with its corner: '[lindex $lines 0]'"
    }
    set temp ""
    foreach line $lines {
        if {[regexp -nocase {^\.temp\s+(\S+)\s*$} $line -> value]} {
            if {$temp ne "" || ![measure::finite $value]} {
                error "plot: [file join $folder header.spice] has a second or garbled .temp line: '$line'"
            }
            set temp $value
        }
    }
    if {$temp eq ""} {
        error "plot: [file join $folder header.spice] has no .temp line"
    }
    dict create folder $folder bench [file tail [file dirname $folder]] corner $corner \
        point [string trim "$corner $rest"] temp [expr {double($temp)}] nominal [expr {![regexp {\msample\M} $rest]}]
}

proc plot::runs {folders} {
    set found {}
    foreach top $folders {
        if {![file isdirectory $top]} {
            error "plot: no folder $top"
        }
        set pending [list [file normalize $top]]
        set before [llength $found]
        while {[llength $pending]} {
            set pending [lassign $pending folder]
            if {[file exists [file join $folder header.spice]]} {
                lappend found [run_of $folder]
                continue
            }
            lappend pending {*}[lsort [glob -nocomplain -type d -directory $folder *]]
        }
        if {[llength $found] == $before} {
            error "plot: no run folder (one holding header.spice) under $top"
        }
    }
    return $found
}

# a sign-off run can hold one bench twice at the same conditions (tt, and tt with temp=27 for a row
# that names it), so the plain point is taken. The same point found twice is an error, because the
# plot could not say which run it shows

proc plot::select {runs bench corner {temp ""} {pattern ""}} {
    set chosen {}
    foreach run $runs {
        if {[dict get $run bench] ne $bench || [dict get $run corner] ne $corner || ![dict get $run nominal]} {
            continue
        }
        if {$temp ne "" && abs([dict get $run temp] - $temp) > 1e-9} {
            continue
        }
        if {$pattern ne "" && ![llength [glob -nocomplain -directory [dict get $run folder] $pattern]]} {
            continue
        }
        lappend chosen [list [llength [dict get $run point]] [dict get $run point] $run]
    }
    set chosen [lsort -integer -index 0 [lsort -index 1 $chosen]]
    foreach one $chosen {
        set same [lsearch -all -exact -index 1 $chosen [lindex $one 1]]
        if {[llength $same] > 1} {
            set folders [lmap index $same {dict get [lindex $chosen $index 2] folder}]
            error "plot: [llength $same] runs of $bench at '[lindex $one 1]' match, in [join $folders { and }]; give one"
        }
    }
    lindex $chosen 0 2
}

# printed figures

# a command bench prints to command.log, a deck to run.log

proc plot::figures {folder} {
    set log [file join $folder command.log]
    if {![file exists $log]} {
        set log [file join $folder run.log]
    }
    if {![file exists $log]} {
        error "plot: $folder holds neither command.log nor run.log"
    }
    set figures [dict create]
    foreach line [split [read_text $log] "\n"] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![measure::finite $value]} {
            set value [list garbled $value]
        }
        if {[dict exists $figures $name] && [dict get $figures $name] ne $value} {
            set value [list twice [dict get $figures $name] $value]
        }
        dict set figures $name $value
    }
    dict set figures "" $log
    return $figures
}

proc plot::figure {figures name} {
    set log [dict get $figures ""]
    if {![dict exists $figures $name]} {
        error "plot: $log prints no $name"
    }
    set value [dict get $figures $name]
    switch -- [lindex $value 0] {
        garbled { error "plot: $log prints $name as '[lindex $value 1]', not a number" }
        twice { error "plot: $log prints $name twice, as [lindex $value 1] and [lindex $value 2]" }
    }
    return $value
}

proc plot::trim_trips {figures} {
    set trips {}
    for {set code 0} {$code < 16} {incr code} {
        lappend trips [figure $figures trip_c$code]
    }
    return $trips
}

proc plot::drift_trips {figures} {
    set trips {}
    foreach temp {0 27 70} {
        lappend trips $temp [figure $figures trip_t$temp]
    }
    return $trips
}

# waveforms

proc plot::wave_file {folder pattern} {
    set files [lsort [glob -nocomplain -directory $folder $pattern]]
    if {![llength $files]} {
        error "plot: no waveform $pattern in $folder"
    }
    if {[llength $files] > 1} {
        error "plot: [llength $files] waveforms match $pattern in $folder"
    }
    lindex $files 0
}

# rows of time, vdd and rstn

proc plot::window {wave from to {origin 0.0} {scale 1.0}} {
    set rows {}
    foreach t [dict get $wave time] v [dict get $wave v(vdd)] r [dict get $wave v(rstn)] {
        if {$t >= $from && $t <= $to} {
            lappend rows [list [expr {($t - $origin) * $scale}] $v $r]
        }
    }
    if {[llength $rows] < 2} {
        error "plot: fewer than two samples between [format %.4g $from] and [format %.4g $to] s"
    }
    return $rows
}

# start-up in ms, to one ramp length past the release

proc plot::ramp_rows {wave} {
    variable ramp_length
    variable ramp_shortest
    set times [dict get $wave time]
    set vdd [dict get $wave v(vdd)]
    set ups [measure::crossings $times [dict get $wave v(rstn)] [measure::scaled $vdd 0.9] rise]
    set end [lindex $times end]
    if {[llength $ups]} {
        set end [expr {min($end, max($ramp_shortest, [lindex $ups 0] + $ramp_length))}]
    }
    window $wave 0 $end 0.0 1e3
}

# fall in us from the crossing

proc plot::fall_rows {wave trip} {
    variable fall_before
    variable fall_after
    set times [dict get $wave time]
    set vdd [dict get $wave v(vdd)]
    set crossed [measure::crossings $times $vdd [lrepeat [llength $times] $trip] fall]
    if {![llength $crossed]} {
        error "plot: VDD never falls through the trip point [format %.4f $trip] V"
    }
    set start [lindex $crossed 0]
    window $wave [expr {$start - $fall_before}] [expr {$start + $fall_after}] $start 1e6
}

# rendering

proc plot::block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.6g $value}] " "] "\n"
    }
    append text "EOD\n"
}

proc plot::preamble {path title xlabel ylabel} {
    return [join [list \
        "set terminal pngcairo size 640,400 font 'sans,10' noenhanced" \
        "set output '$path'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid lc rgb '#d0d0d0'" \
        "set key box opaque"] "\n"]
}

proc plot::render {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "plot: gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    if {[catch {exec gnuplot << $script} message]} {
        error "plot: gnuplot failed: $message"
    }
}

proc plot::trim_plot {runs path} {
    variable corners
    variable colours
    set script ""
    set lines {}
    set used {}
    foreach corner $corners {
        set run [select $runs trim $corner 27]
        if {$run eq ""} {
            continue
        }
        set trips [trim_trips [figures [dict get $run folder]]]
        set rows {}
        for {set code 0} {$code < 16} {incr code} {
            lappend rows [list $code [lindex $trips $code]]
        }
        append script [block $corner $rows]
        lappend lines "\$$corner using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb '[dict get $colours $corner]' title '$corner'"
        lappend used $corner [dict get $run folder]
    }
    if {![llength $used]} {
        error "plot: no trim run at 27 C"
    }
    set text [preamble $path "Trip point against trim code, each corner at 27 C (extracted core)" "trim code" "trip point (V)"]
    append text "\nset xrange \[-0.5:15.5\]\nset xtics 0,1,15\nset key bottom right\n" $script
    lappend lines "1.62 with lines dt 2 lc rgb '#808080' title 'target 1.62 V'"
    lappend lines "1.98 with lines dt 3 lc rgb '#808080' title 'top of the supply range'"
    append text "plot " [join $lines ", \\\n  "] "\n"
    render $text
    return $used
}

proc plot::drift_plot {runs path} {
    variable corners
    variable colours
    set script ""
    set lines {}
    set used {}
    foreach corner $corners {
        set run [select $runs drift $corner]
        if {$run eq ""} {
            continue
        }
        set figures [figures [dict get $run folder]]
        set code [figure $figures best_code]
        append script [block $corner [lmap {temp trip} [drift_trips $figures] {list $temp $trip}]]
        lappend lines "\$$corner using 1:2 with linespoints pt 7 ps 0.8 lw 1.5 lc rgb '[dict get $colours $corner]' title '$corner, code [format %.0f $code]'"
        lappend used $corner [dict get $run folder]
    }
    if {![llength $used]} {
        error "plot: no drift run"
    }
    set text [preamble $path "Trip point against temperature at the code chosen at 27 C" "temperature (C)" "trip point (V)"]
    append text "\nset xrange \[-5:75\]\nset xtics (0, 27, 70)\nset offsets 0, 0, 0.005, 0.005\nset key bottom left\n" $script
    append text "plot " [join [list {*}$lines "1.62 with lines dt 2 lc rgb '#808080' title 'target 1.62 V'"] ", \\\n  "] "\n"
    render $text
    return $used
}

# RSTN is drawn wide under VDD, because it lies on VDD while high. The key sits above 2 V, where
# neither wave goes

proc plot::wave_plot {rows trip code path title xlabel} {
    set title [format "%s, code %.0f (trip point %.4f V)" $title $code $trip]
    set text [preamble $path $title $xlabel "voltage (V)"]
    append text "\nset yrange \[-0.05:2.45\]\nset ytics 0, 0.5, 2\nset key top center horizontal maxrows 1 samplen 2\n" [block wave $rows]
    append text "plot \$wave using 1:3 with lines lw 4 lc rgb '#e08070' title 'RSTN', \\\n"
    append text "  \$wave using 1:2 with lines lw 1.5 lc rgb '#1f5fbf' title 'VDD', \\\n"
    append text "  [format %.6g $trip] with lines dt 2 lc rgb '#808080' title 'trip point'\n"
    render $text
}

proc plot::ramp_plot {runs corner path} {
    set run [select $runs ramp $corner "" ramp_c*_1000us.txt]
    if {$run eq ""} {
        return {}
    }
    set folder [dict get $run folder]
    set figures [figures $folder]
    set wave [measure::read_wave [wave_file $folder ramp_c*_1000us.txt] {v(vdd) v(rstn)}]
    wave_plot [ramp_rows $wave] [figure $figures trip_v] [figure $figures best_code] $path \
        "Start-up on the 1 ms ramp from 0 V to 1.98 V, $corner" "time (ms)"
    list $corner $folder
}

proc plot::fall_plot {runs corner path} {
    set run [select $runs fall $corner "" fall_c*_1.8v_1.5v.txt]
    if {$run eq ""} {
        return {}
    }
    set folder [dict get $run folder]
    set figures [figures $folder]
    set trip [figure $figures trip_v]
    set wave [measure::read_wave [wave_file $folder fall_c*_1.8v_1.5v.txt] {v(vdd) v(rstn)}]
    wave_plot [fall_rows $wave $trip] $trip [figure $figures best_code] $path \
        "Brown-out, VDD from 1.8 V to 1.5 V at 0.1 V/us, $corner" "time from VDD crossing the trip point (us)"
    list $corner $folder
}

proc plot::main {arguments} {
    variable corners
    variable here
    set out $here
    set wanted {trim drift ramp fall}
    set folders {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -out { set arguments [lassign $arguments out] }
            -plots { set arguments [lassign $arguments wanted]; set wanted [split $wanted ,] }
            default { lappend folders $argument }
        }
    }
    if {![llength $folders]} {
        error "usage: tclsh doc/plot.tcl ?-out folder? ?-plots trim,drift,ramp,fall? folder ?folder ...?"
    }
    set runs [runs $folders]
    file mkdir $out

    set made {}
    foreach name $wanted {
        switch -- $name {
            trim - drift {
                set path [file join $out $name.png]
                foreach {corner folder} [${name}_plot $runs $path] {
                    puts "$path: $corner from $folder"
                }
                lappend made $path
            }
            ramp - fall {
                set some 0
                foreach corner $corners {
                    set path [file join $out ${name}_$corner.png]
                    set used [${name}_plot $runs $corner $path]
                    if {[llength $used]} {
                        puts "$path: [lindex $used 0] from [lindex $used 1]"
                        lappend made $path
                        set some 1
                    }
                }
                if {!$some} {
                    error "plot: no $name run with its waveform"
                }
            }
            default {
                error "plot: no plot named $name"
            }
        }
    }
    foreach path $made {
        if {![file exists $path] || [file size $path] == 0} {
            error "plot: gnuplot wrote no $path"
        }
        puts "[file tail $path]: [file size $path] bytes"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
