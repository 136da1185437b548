package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. rtl equivalence.tcl]
set netlist [file join $here .. spice dewtrip_decoder.spice]
set source [file join $here .. rtl dewtrip_decoder.sv]
set scratch [makeDirectory decoder_scratch]

# a copy of the decoder netlist with exact text replaced; every piece must be found
proc variant {name replacements} {
    set channel [open $::netlist r]
    set text [read $channel]
    close $channel
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "variant $name: no text '$old' in the netlist"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc prove {spice} {
    equivalence::prove $spice $::source [file join $::scratch [file rootname [file tail $spice]]]
}

# tools and kit

test yosys-found "yosys is on PATH" -body {
    expr {[auto_execok yosys] ne ""}
} -result 1

test yosys-missing "without yosys the proof fails" -setup {
    set path $env(PATH)
    array unset ::auto_execs
    set env(PATH) [file join $scratch empty]
} -body {
    prove $netlist
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {equivalence: yosys is not on PATH}

test liberty-shifter "the level shifter has four supplies and X follows A" -body {
    set cell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
    set info [dict get [netlist::liberty_cells [netlist::kit_file $netlist::kit_liberty] [list $cell]] $cell]
    list [lsort [dict get $info supplies]] [dict get $info directions]
} -result {{LOWLVPWR VGND VPB VPWR} {A input X output}}

# conversion

test convert-ports "supplies dropped, vdd as vdd_on, selects as buses" -body {
    regexp -all -inline -line {^\s+(?:input|output).*$} [netlist::convert $netlist]
} -result {{    input vdd_on;} {    input [3:0] code;} {    output [15:0] sel;} {    output [15:0] sel_b;}}

test convert-cells "no supply pin on any cell, the well diode left out" -body {
    set text [netlist::convert $netlist]
    list [regexp -all {\msky130_fd_sc_hd__} $text] [regexp -all {VPWR|VGND|VPB|VNB|LOWLVPWR|diode} $text] \
        [regexp -inline -line {^.* xshift2 .*$} $text] [regexp -inline -line {^.* xselb10 .*$} $text]
} -result {50 0 {{    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 xshift2 (.A(code[2]), .X(code2_p));}} {{    sky130_fd_sc_hd__inv_1 xselb10 (.A(sel[10]), .Y(sel_b[10]));}}}

test convert-sense "the supply sense reads vdd_on on all four inputs" -body {
    regexp -inline -line {^.* xsense .*$} [netlist::convert $netlist]
} -result {{    sky130_fd_sc_hd__nand4_1 xsense (.A(vdd_on), .B(vdd_on), .C(vdd_on), .D(vdd_on), .Y(off));}}

# proof

test proof-equal "the cell netlist equals the source" -body {
    prove $netlist
} -result equivalent

test proof-swapped "two selects swapped" -body {
    prove [variant swapped {
        "xsel3 low3_n high0_n vss vss vquiet vquiet sel3 " "xsel3 low3_n high0_n vss vss vquiet vquiet sel5 "
        "xsel5 low1_n high1_n vss vss vquiet vquiet sel5 " "xsel5 low1_n high1_n vss vss vquiet vquiet sel3 "
    }]
} -returnCodes error -match glob -result {*swapped.spice differs from dewtrip_decoder.sv*}

test proof-polarity "one predecode input of the wrong polarity" -body {
    prove [variant polarity {"xlow1 enable code0_p code1_n" "xlow1 enable code0_n code1_n"}]
} -returnCodes error -match glob -result {*differs*}

test proof-enable "a pair predecode that skips the enable" -body {
    prove [variant ungated {"xlow2 enable code0_n code1_p" "xlow2 code1_p code0_n code1_p"}]
} -returnCodes error -match glob -result {*differs*}

test proof-complement "a complement taken from the wrong select" -body {
    prove [variant complement {"xselb9 sel9 " "xselb9 sel8 "}]
} -returnCodes error -match glob -result {*differs*}

# netlists that cannot be read

test netlist-missing "a missing file fails" -body {
    netlist::convert [file join $scratch none.spice]
} -returnCodes error -match glob -result {netlist: cannot read *none.spice}

test netlist-short-line "an instance with a net missing fails" -body {
    netlist::convert [variant short {"xsel7 low3_n high1_n vss vss" "xsel7 low3_n vss vss"}]
} -returnCodes error -match glob -result {netlist: line * xsel7 has 6 nets for the 7 pins of sky130_fd_sc_hd__nor2_1}

test netlist-lost-line "a predecode gate lost leaves its net undriven" -body {
    netlist::convert [variant lost {"xhigh2 code2_n code3_p vss vss vquiet vquiet high2_n sky130_fd_sc_hd__nand2_1" ""}]
} -returnCodes error -match glob -result {netlist: net high2_n has no driver and feeds *}

test netlist-unknown-cell "a cell that the kit lacks fails" -body {
    netlist::convert [variant unknown {"sel4 sky130_fd_sc_hd__nor2_1" "sel4 sky130_fd_sc_hd__nor2_x"}]
} -returnCodes error -match glob -result {netlist: line *: sky130_fd_sc_hd__nor2_x is not a cell of the kit}

test netlist-transistor "a device line fails" -body {
    netlist::convert [variant device {"xwell vss" "mwell vss"}]
} -returnCodes error -match glob -result {netlist: line * is not a cell instance: mwell *}

test netlist-unended "a subcircuit without .ends fails" -body {
    netlist::convert [variant unended {".ends dewtrip_decoder" ""}]
} -returnCodes error -match glob -result {netlist: subcircuit dewtrip_decoder in *unended.spice has no .ends}

test netlist-two-drivers "two outputs on one net fail" -body {
    netlist::convert [variant shorted {"vquiet vquiet high3_n " "vquiet vquiet high2_n "}]
} -returnCodes error -match glob -result {netlist: net high2_n is driven by *}

test netlist-rail-input "a logic pin on the held rail fails" -body {
    netlist::convert [variant rail {"xlow3 enable" "xlow3 vquiet"}]
} -returnCodes error -result {netlist: supply vquiet also feeds logic pins}

cleanupTests
