set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here reports.tcl]

proc stop {message} {
    puts stderr $message
    exit 1
}

proc log_tail {path} {
    if {[catch {open $path r} channel]} {
        return ""
    }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-20 end] \n]
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build flow]
}
file mkdir $folder

foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        stop "flow: $tool is not on PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        stop "flow: $name does not name a folder"
    }
}
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$folder NUM_CORES=2]

# stock flow to the final layout
# make lvs is left out because KLayout stops on a pin count mismatch in the platform's CDL
foreach part {logs objects reports results} {
    file delete -force [file join $folder $part]
}
set log [file join $folder flow.log]
if {[catch {exec {*}$make finish >& $log}]} {
    stop "flow: the stock flow failed, see $log\n[log_tail $log]"
}
set results [file join $folder results sky130hd dewtrip_decoder base]
set reports [file join $folder reports sky130hd dewtrip_decoder base]
set logs [file join $folder logs sky130hd dewtrip_decoder base]
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        stop "flow: the flow wrote no $file"
    }
}

# the flow's own libraries, one corner a session
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} listing]} {
    stop "flow: make cannot list the corner libraries: $listing"
}
set slacks {}
foreach {corner check} {SLOW max FAST min} {
    if {![regexp -line "^${corner}_LIB_FILES: (\\S+)\$" $listing -> liberty] || ![file readable $liberty]} {
        stop "flow: no readable ${corner}_LIB_FILES in the flow's configuration"
    }
    set env(TIMING_LIBERTY) $liberty
    set env(TIMING_RESULTS) $results
    set env(TIMING_CHECK) $check
    set timing [file join $folder timing_[string tolower $corner].log]
    if {[catch {exec openroad -no_init -exit [file join $here timing.tcl] >& $timing}]} {
        stop "flow: timing at the [string tolower $corner] corner failed, see $timing\n[log_tail $timing]"
    }
    if {[catch {
        flowreport::annotated $timing
        dict set slacks $corner [flowreport::worst_slack $timing $check]
    } message]} {
        stop $message
    }
}

# the final layout against the kit's KLayout deck
set log [file join $folder drc.log]
if {[catch {exec {*}$make drc >& $log}]} {
    stop "flow: the KLayout DRC failed, see $log\n[log_tail $log]"
}

# routing, antenna and layout counts
if {[catch {
    flowreport::violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.json] \
        [file join $reports 6_drc.lyrdb]
} counts]} {
    stop $counts
}
puts stderr "flow: [dict get $counts routing] routing, [dict get $counts antenna] antenna and [dict get $counts layout] KLayout DRC violations"

puts [format "slack_slow_ns = %.4f" [dict get $slacks SLOW]]
puts [format "slack_fast_ns = %.4f" [dict get $slacks FAST]]
puts "violations = [tcl::mathop::+ {*}[dict values $counts]]"
