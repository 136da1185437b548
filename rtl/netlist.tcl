namespace eval netlist {
    variable kit_spice {sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
    variable kit_liberty {sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}

    # nets that change name on the way to the logic view
    variable renames {vdd vdd_on}
}

proc netlist::fail {message} {
    return -code error -level 2 "netlist: $message"
}

proc netlist::kit_file {relative} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $relative]
    if {![file readable $path]} {
        fail "kit file $path is missing"
    }
    return $path
}

proc netlist::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# logical lines with their first physical line number
proc netlist::spice_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                fail "line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc netlist::kit_pins {path} {
    set pins {}
    foreach {- cell ports} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} [read_text $path]] {
        dict set pins $cell $ports
    }
    return $pins
}

# pg_pin names and pin directions of each cell, from the Liberty text
proc netlist::liberty_cells {path cells} {
    set text [read_text $path]
    set result {}
    foreach cell $cells {
        set start [string first "cell (\"$cell\")" $text]
        if {$start < 0} {
            fail "$cell is not in [file tail $path]"
        }
        set end [string first "\n    cell (" $text [expr {$start + 1}]]
        if {$end < 0} {
            set end [string length $text]
        }
        set block [string range $text $start $end]

        set supplies {}
        set directions {}
        set groups [regexp -all -inline -indices {\m(pg_pin|pin) \("([^"]+)"\)} $block]
        for {set i 0} {$i < [llength $groups]} {incr i 3} {
            lassign [lindex $groups $i] - after
            set kind [string range $block {*}[lindex $groups $i+1]]
            set name [string range $block {*}[lindex $groups $i+2]]
            if {$kind eq "pg_pin"} {
                lappend supplies $name
                continue
            }
            set next [lindex $groups $i+3 0]
            if {$next eq ""} {
                set next [string length $block]
            }
            set body [string range $block $after $next]
            if {![regexp {direction : "(input|output)"} $body -> direction]} {
                fail "pin $name of $cell has no direction in [file tail $path]"
            }
            dict set directions $name $direction
        }
        dict set result $cell [dict create supplies $supplies directions $directions]
    }
    return $result
}

proc netlist::read_subckt {path {name ""}} {
    set ports {}
    set instances {}
    set state before
    foreach entry [spice_lines [read_text $path]] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set head [string tolower [lindex $words 0]]

        if {$head eq ".subckt"} {
            if {$state eq "inside"} {
                fail "line $number opens a subcircuit inside another"
            }
            if {[llength $words] < 3} {
                fail "line $number: subcircuit without ports"
            }
            if {$state eq "done"} {
                fail "line $number: only one subcircuit is expected in $path"
            }
            if {$name ne "" && [lindex $words 1] ne $name} {
                fail "line $number defines [lindex $words 1], not $name"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set state inside
            continue
        }
        if {$head eq ".ends"} {
            if {$state ne "inside"} {
                fail "line $number: .ends without .subckt"
            }
            set state done
            continue
        }
        if {$state ne "inside" || ![string match x* $head]} {
            fail "line $number is not a cell instance: $line"
        }

        while {[string match *=* [lindex $words end]]} {
            set words [lrange $words 0 end-1]
        }
        if {[llength $words] < 3} {
            fail "line $number is not a cell instance: $line"
        }
        lappend instances [dict create line $number name [lindex $words 0] \
            cell [lindex $words end] nets [lrange $words 1 end-1]]
    }
    if {$state eq "before"} {
        fail "no .subckt in $path"
    }
    if {$state eq "inside"} {
        fail "subcircuit $name in $path has no .ends"
    }
    if {[llength $instances] == 0} {
        fail "subcircuit $name in $path is empty"
    }
    return [dict create name $name ports $ports instances $instances]
}

# port name to module port and bit: code3 is code[3], sel10b is sel_b[10]
proc netlist::port_bit {port} {
    variable renames
    if {[dict exists $renames $port]} {
        return [list [dict get $renames $port] {}]
    }
    if {[regexp {^([a-z_]*[a-z])([0-9]+)(b?)$} $port -> base index complement]} {
        if {$complement ne ""} {
            append base _b
        }
        return [list $base [scan $index %d]]
    }
    return [list $port {}]
}

proc netlist::convert {spice_path {subckt ""}} {
    set design [read_subckt $spice_path $subckt]
    set kit [kit_pins [kit_file $netlist::kit_spice]]

    # cells and their logic pins
    set cells {}
    set kept {}
    foreach instance [dict get $design instances] {
        set cell [dict get $instance cell]
        set count [llength [dict get $instance nets]]
        if {[string match sky130_fd_pr__model__parasitic__diode_* $cell]} {
            if {$count != 2} {
                fail "line [dict get $instance line]: a diode takes 2 nets, not $count"
            }
            continue
        }
        if {![dict exists $kit $cell]} {
            fail "line [dict get $instance line]: $cell is not a cell of the kit"
        }
        set pins [dict get $kit $cell]
        if {$count != [llength $pins]} {
            fail "line [dict get $instance line]: [dict get $instance name] has $count nets for the [llength $pins] pins of $cell"
        }
        if {$cell ni $cells} {
            lappend cells $cell
        }
        lappend kept $instance
    }
    set liberty [liberty_cells [kit_file $netlist::kit_liberty] $cells]

    # pin connections
    set drivers {}
    set readers {}
    set supplies {}
    set connections {}
    foreach instance $kept {
        set cell [dict get $instance cell]
        set name [dict get $instance name]
        set functions [dict get $liberty $cell directions]
        set pg [dict get $liberty $cell supplies]
        foreach pin [dict keys $functions] {
            if {$pin ni [dict get $kit $cell]} {
                fail "pin $pin of $cell is in the Liberty but not in the kit's SPICE"
            }
        }
        set pairs {}
        foreach pin [dict get $kit $cell] net [dict get $instance nets] {
            if {$pin in $pg} {
                dict lappend supplies $net $name
            } elseif {[dict exists $functions $pin]} {
                if {[dict get $functions $pin] eq "output"} {
                    dict lappend drivers $net $name
                } else {
                    dict lappend readers $net $name
                }
                lappend pairs $pin $net
            } else {
                fail "pin $pin of $cell is neither a supply nor a logic pin in the Liberty"
            }
        }
        lappend connections [list $cell $name $pairs]
    }

    # ports: supplies drop out, the rest keep their direction
    set buses {}
    set bits {}
    foreach port [dict get $design ports] {
        set logic [expr {[dict exists $drivers $port] || [dict exists $readers $port]}]
        if {!$logic} {
            if {![dict exists $supplies $port]} {
                fail "port $port reaches no pin"
            }
            continue
        }
        if {[dict exists $supplies $port] && ![dict exists $netlist::renames $port]} {
            fail "supply $port also feeds logic pins"
        }
        if {[dict exists $drivers $port]} {
            set direction output
        } else {
            set direction input
        }
        lassign [port_bit $port] base index
        if {[dict exists $buses $base]} {
            if {[dict get $buses $base direction] ne $direction} {
                fail "bus $base mixes inputs and outputs"
            }
        } else {
            dict set buses $base [dict create direction $direction indices {}]
        }
        if {$index ne ""} {
            if {$index in [dict get $buses $base indices]} {
                fail "port $port repeats bit $index of $base"
            }
            dict with buses $base {lappend indices $index}
            dict set bits $port "$base\[$index\]"
        } else {
            if {[llength [dict get $buses $base indices]] > 0} {
                fail "port $port is both a bus and a single bit"
            }
            dict set bits $port $base
        }
    }

    # one driver a net
    dict for {net names} $drivers {
        if {[llength $names] > 1} {
            fail "net $net is driven by [join $names {, }]"
        }
    }
    dict for {net names} $readers {
        if {![dict exists $drivers $net] && ![dict exists $bits $net]} {
            fail "net $net has no driver and feeds [join $names {, }]"
        }
    }

    # internal wires
    set wires {}
    foreach net [lsort -dictionary [dict keys $drivers]] {
        if {![dict exists $bits $net]} {
            lappend wires $net
        }
    }
    foreach net [concat $wires [dict keys $buses]] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            fail "net $net is not a plain identifier"
        }
    }
    foreach net $wires {
        if {[dict exists $buses $net]} {
            fail "net $net has the name of a port"
        }
    }

    # module text
    set lines [list "// generated by rtl/netlist.tcl from [file tail $spice_path]" ""]
    lappend lines "module [dict get $design name] ([join [dict keys $buses] {, }]);"
    dict for {base bus} $buses {
        set indices [lsort -integer [dict get $bus indices]]
        if {[llength $indices] == 0} {
            lappend lines "    [dict get $bus direction] $base;"
            continue
        }
        set top [expr {[llength $indices] - 1}]
        if {[lindex $indices 0] != 0 || [lindex $indices end] != $top} {
            fail "bus $base has a gap in its bits"
        }
        lappend lines "    [dict get $bus direction] \[$top:0\] $base;"
    }
    lappend lines ""
    foreach net $wires {
        lappend lines "    wire $net;"
    }
    lappend lines ""
    foreach connection $connections {
        lassign $connection cell name pairs
        set ends {}
        foreach {pin net} $pairs {
            if {[dict exists $bits $net]} {
                set net [dict get $bits $net]
            }
            lappend ends ".$pin\($net\)"
        }
        lappend lines "    $cell $name ([join $ends {, }]);"
    }
    lappend lines "endmodule" ""
    return [join $lines \n]
}

proc netlist::write {spice_path verilog_path {subckt ""}} {
    set text [convert $spice_path $subckt]
    set channel [open $verilog_path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh rtl/netlist.tcl SPICE VERILOG ?SUBCKT?"
        exit 2
    }
    if {[catch {netlist::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
