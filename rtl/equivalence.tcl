source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval equivalence {}

proc equivalence::prove {spice source folder} {
    if {[auto_execok yosys] eq ""} {
        error "equivalence: yosys is not on PATH"
    }
    file mkdir $folder
    set cells [file join $folder cells.v]
    netlist::write $spice $cells
    set liberty [netlist::kit_file $netlist::kit_liberty]

    # the source as gold, the cell netlist with the Liberty functions as gate
    # the clock gates have no function in the Liberty, so -ignore_miss_func skips them. a cell of the
    # netlist without a function would then stop hierarchy -check rather than pass as a black box
    set script [file join $folder proof.ys]
    set channel [open $script w]
    puts $channel [join [list \
        "read_verilog -sv [file normalize $source]" \
        "synth -flatten -top dewtrip_decoder" \
        "rename dewtrip_decoder gold" \
        "design -stash gold" \
        "read_liberty -ignore_miss_func $liberty" \
        "read_verilog [file normalize $cells]" \
        "hierarchy -check -top dewtrip_decoder" \
        "flatten" \
        "check -assert" \
        "rename dewtrip_decoder gate" \
        "design -copy-from gold -as gold gold" \
        "miter -equiv -flatten gold gate miter" \
        "hierarchy -top miter" \
        "sat -verify -prove trigger 0 -show-inputs miter"] \n]
    close $channel

    set log [file join $folder proof.log]
    file delete $log
    set failed [catch {exec yosys -q -l $log $script 2>@1} output]
    set text ""
    if {[file readable $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {[string match {*SAT proof finished - model found: FAIL!*} $text]} {
        error "equivalence: [file tail $spice] differs from [file tail $source] (counterexample in $log)"
    }
    if {$failed || ![string match {*SAT proof finished - no model found: SUCCESS!*} $text]} {
        error "equivalence: the proof did not finish: [string trim $output]"
    }
    return equivalent
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build equivalence]
    }
    set spice [file join $root spice dewtrip_decoder.spice]
    set source [file join $root rtl dewtrip_decoder.sv]
    if {[llength $argv] == 2} {
        lassign $argv spice source
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh rtl/equivalence.tcl ?SPICE SOURCE?"
        exit 2
    }
    if {[catch {equivalence::prove $spice $source $folder} message]} {
        puts stderr $message
        exit 1
    }
    puts "[file tail $spice] equals [file tail $source]"
}
