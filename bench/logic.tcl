# the decoder's self-checking bench and power-up reset test, on Icarus inside the real-number model
# with its typical parameters

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc logic::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc logic::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "logic: [lindex $args 0] failed ($message); see $log"
    }
    read_text $log
}

# every line of a run must be a failure, an unknown or one of the figures asked for
proc logic::figures {text log names} {
    set found [dict create]
    set counted [dict create FAIL 0 UNKNOWN 0]
    foreach line [split [string trimright $text "\n"] "\n"] {
        if {[regexp {^(FAIL|UNKNOWN) \S+: } $line -> kind]} {
            dict incr counted $kind
            puts $line
        } elseif {[regexp {^(\w+) = (\d+)$} $line -> name value] && $name in $names && ![dict exists $found $name]} {
            dict set found $name $value
        } else {
            error "logic: unexpected line in $log: $line"
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "logic: no $name in $log"
        }
    }
    if {[dict get $found failures] != [dict get $counted FAIL]} {
        error "logic: $log gives failures = [dict get $found failures] but [dict get $counted FAIL] failure lines"
    }
    if {[dict exists $found reset_unknowns] && [dict get $found reset_unknowns] != [dict get $counted UNKNOWN]} {
        error "logic: $log gives reset_unknowns = [dict get $found reset_unknowns] but [dict get $counted UNKNOWN] unknown lines"
    }
    return $found
}

# both runs in a folder, from the project's root
proc logic::bench {folder params} {
    variable root
    file mkdir $folder
    set back [pwd]
    cd $root
    try {
        set program [file join $folder logic.vvp]
        run [file join $folder compile.log] iverilog -g2012 -Wall -c model/dewtrip.f -o $program bench/logic_tb.sv

        set log [file join $folder logic.log]
        set checks [figures [run $log vvp -n $program +params=$params] $log {failures}]

        set log [file join $folder reset.log]
        set reset [figures [run $log vvp -n $program +params=$params +reset] $log {failures reset_unknowns}]
    } finally {
        cd $back
    }
    dict create failures [expr {[dict get $checks failures] + [dict get $reset failures]}] \
        reset_unknowns [dict get $reset reset_unknowns]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $logic::root build logic]
    }
    set result [logic::bench $folder [file join $logic::root model dewtrip_tt.params]]
    puts "failures = [dict get $result failures]"
    puts "reset_unknowns = [dict get $result reset_unknowns]"
}
