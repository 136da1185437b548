# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# LAYOUT_BLOCKS limits the blocks drawn, for example "ladder"

set here [file dirname [file normalize [info script]]]
set out [file normalize [file join $here .. build layout]]
file mkdir $out

set blocks {reference ladder duplicator}
if {[info exists env(LAYOUT_BLOCKS)] && $env(LAYOUT_BLOCKS) ne ""} {
    set blocks $env(LAYOUT_BLOCKS)
}

namespace eval layout {}

proc layout::grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# rectangle on the 5 nm grid, mirrored about y = 0 for side -1
proc layout::rect {layer x1 y1 x2 y2 {side 1}} {
    set y1 [expr {$side * $y1}]
    set y2 [expr {$side * $y2}]
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# box shrunk to one point, where the kit's generator puts the next device
proc layout::origin {x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
}

# via cut centred on x y, with a pad of width by height on the metals below and above
proc layout::via {cut x y width {height {}}} {
    if {$height eq ""} {
        set height $width
    }
    lassign [dict get {via1 {metal1 metal2 0.26} via2 {metal2 metal3 0.28} via3 {metal3 metal4 0.32}} $cut] lower upper size
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    }
    rect $cut [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# tap of kind nsub or psub from diffusion up to metal1; contact, local and metal are the {x y}
# insets of the contacts, local interconnect and metal1 from the diffusion's edges
proc layout::tap {kind x1 y1 x2 y2 contact {local {0 0}} {metal {0 0}}} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    rect ${kind}diff $x1 $y1 $x2 $y2
    foreach layer [list ${kind}diffcont locali viali metal1] inset [list $contact $local $contact $metal] {
        lassign $inset dx dy
        rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    }
}

# pin shape and its label, made the cell's port number index
proc layout::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make $index
}

namespace eval layout::reference {
    namespace path ::layout

    # units of spice/reference.tcl, twelve a row in six rows mirrored about y = 0:
    # upper, lower, diode, diode, lower, upper. the lvt source and the diode rows then share one
    # centroid, and each row carries a dummy finger at either end
    variable units 24
    variable fingers [expr {$units / 2}]
    variable width 3
    variable length 1

    # the kit generator's geometry (um): finger pitch, diffusion strip, and the gate contact bar
    # and n-well edges measured from the diffusion centre, for gate contacts on the outer side
    variable pitch 1.29
    variable strip 0.29
    variable pad {1.705 1.935}
    variable well_outer 2.0
    variable well_inner 1.81

    # diffusion centres of the upper half's rows
    variable diode_y 2.1
    variable lower_y 7.4
    variable upper_y 11.3

    # vdd well tap above the upper row's gate contacts
    variable tap_y 2.295

    # routing columns on the right: mid on metal3, vref on metal2, vdd on metal1
    variable mid_x {9.6 10.0}
    variable vref_x {10.3 10.7}
    variable vdd_x {11.0 11.5}
    variable ring {-10.25 -14.74 12.19 14.74}
    variable tap 0.29

    # n-wells drawn so far, net and rectangle
    variable wells {}
}

proc layout::reference::well {net x1 y1 x2 y2} {
    variable wells
    rect nwell $x1 $y1 $x2 $y2
    lappend wells $net [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]
}

# row width and the centre of diffusion strip j
proc layout::reference::row_width {} {
    variable fingers
    variable pitch
    variable strip
    return [expr {($fingers + 2) * $pitch + $strip}]
}

proc layout::reference::strip_x {j} {
    variable pitch
    variable strip
    return [expr {-[row_width] / 2 + $strip / 2 + $j * $pitch}]
}

# one row of the kit's multi-finger device, diffusion centred on (0, s * y), gate contacts
# facing away from the array's centre line
proc layout::reference::device {name model y s} {
    variable fingers
    variable width
    variable length
    variable well_outer
    variable well_inner
    set bottom [expr {$s > 0 ? $y - $well_inner : -$y - $well_outer}]
    set left [expr {-[row_width] / 2 - 0.18}]
    origin $left $bottom
    set top [expr {$s > 0 ? 1 : 0}]
    magic::gencell sky130::$model $name w $width l $length nf [expr {$fingers + 2}] \
        guard 0 topc $top botc [expr {1 - $top}]
}

# half of the array; s = 1 draws the upper half, s = -1 its mirror image
proc layout::reference::half {s} {
    variable fingers
    variable diode_y
    variable lower_y
    variable upper_y
    variable mid_x
    variable vref_x
    variable vdd_x
    variable ring
    variable pad
    variable tap_y
    variable well_outer
    variable well_inner
    lassign $pad pad_low pad_high
    set last [expr {$fingers + 2}]
    set edge [expr {[row_width] / 2 - 0.03}]
    set side [expr {$s > 0 ? "top" : "bottom"}]

    device diode_$side sky130_fd_pr__pfet_01v8 $diode_y $s
    device lower_$side sky130_fd_pr__pfet_01v8_lvt $lower_y $s
    device upper_$side sky130_fd_pr__pfet_01v8_lvt $upper_y $s

    # upper row: sources and every lvt gate on vdd, drains on the mid bus
    set y $upper_y
    set tap_at [expr {$y + $tap_y}]
    rect metal1 -$edge [expr {$s * ($y + $pad_low)}] $edge [expr {$s * ($tap_at + 0.145)}]
    for {set j 0} {$j <= $last} {incr j} {
        set x [strip_x $j]
        if {$j % 2 == 1 || $j == 0 || $j == $last} {
            rect metal1 [expr {$x - 0.115}] [expr {$s * ($lower_y + 1.8)}] [expr {$x + 0.115}] [expr {$s * ($y + 1.8)}]
        } else {
            via via1 [strip_x $j] [expr {$s * $y}] 0.26 0.32
        }
    }
    rect metal2 [expr {[strip_x 2] - 0.2}] [expr {$s * $y - 0.2}] [lindex $mid_x 1] [expr {$s * $y + 0.2}]

    # vdd well tap, joined to the gate bar
    tap nsub -[expr {[row_width] / 2}] [expr {$s * ($tap_at - 0.145)}] [expr {[row_width] / 2}] [expr {$s * ($tap_at + 0.145)}] {0.12 0.06}
    rect metal1 [expr {[row_width] / 2}] [expr {$s * ($tap_at - 0.145)}] [lindex $vdd_x 1] [expr {$s * ($tap_at + 0.145)}]
    well vdd -[expr {[row_width] / 2 + 0.18}] [expr {$s * ($lower_y - $well_inner)}] [expr {[row_width] / 2 + 0.18}] [expr {$s * ($tap_at + 0.325)}]

    # lower row: gate bar, sources on the mid bus, drains on the vref bus
    set y $lower_y
    rect metal1 -$edge [expr {$s * ($y + $pad_low)}] $edge [expr {$s * ($y + $pad_high)}]
    for {set j 0} {$j <= $last} {incr j} {
        if {$j % 2 == 1 || $j == 0 || $j == $last} {
            via via1 [strip_x $j] [expr {$s * ($y + 0.75)}] 0.26 0.32
        } else {
            via via1 [strip_x $j] [expr {$s * ($y - 0.75)}] 0.26 0.32
        }
    }
    rect metal2 [expr {[strip_x 0] - 0.2}] [expr {$s * ($y + 0.75) - 0.2}] [lindex $mid_x 1] [expr {$s * ($y + 0.75) + 0.2}]
    rect metal2 [expr {[strip_x 2] - 0.2}] [expr {$s * ($y - 0.75) - 0.2}] [lindex $vref_x 1] [expr {$s * ($y - 0.75) + 0.2}]

    # mid buses onto the metal3 column
    foreach bus [list $upper_y [expr {$lower_y + 0.75}]] {
        rect metal2 [lindex $mid_x 0] [expr {$s * $bus - 0.2}] [lindex $mid_x 1] [expr {$s * $bus + 0.2}]
        rect via2 [expr {[lindex $mid_x 0] + 0.06}] [expr {$s * $bus - 0.14}] [expr {[lindex $mid_x 1] - 0.06}] [expr {$s * $bus + 0.14}]
    }

    # diode row: drains and gates on vss, sources down to the vref well tap on the centre line
    set y $diode_y
    set pad_left [expr {[strip_x 1] + 0.165}]
    rect metal1 $pad_left [expr {$s * ($y + $pad_low)}] [expr {-$pad_left}] [expr {$s * ($y + $pad_high)}]
    for {set j 0} {$j <= $last} {incr j} {
        set x [strip_x $j]
        if {$j % 2 == 1 || $j == 0 || $j == $last} {
            rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$s * ($y - 1.4)}]
        } else {
            rect metal1 [expr {$x - 0.115}] [expr {$s * ($y + 1.4)}] [expr {$x + 0.115}] [expr {$s * ($y + 1.8)}]
        }
    }

    # dummy gates of the diode rows on their outer source strips, so that they add no gate
    # capacitance to vref
    foreach j [list 0 $last] dir {1 -1} {
        set x [strip_x $j]
        rect metal1 [expr {$x - $dir * 0.115}] [expr {$s * ($y + 1.4)}] [expr {$x + $dir * 0.115}] [expr {$s * ($y + $pad_high)}]
        rect metal1 [expr {$x - $dir * 0.115}] [expr {$s * ($y + $pad_low)}] [expr {$x + $dir * 1.125}] [expr {$s * ($y + $pad_high)}]
    }

    # substrate tap between the wells, taking the diode gates to vss
    set gap_y [expr {($y + $well_outer + $lower_y - $well_inner) / 2}]
    tap psub [lindex $ring 0] [expr {$s * $gap_y - 0.145}] [expr {[row_width] / 2}] [expr {$s * $gap_y + 0.145}] {0.5 0.06}
    rect metal1 $pad_left [expr {$s * ($y + $pad_low)}] [expr {-$pad_left}] [expr {$s * $gap_y}]
}

proc layout::reference::draw {} {
    variable diode_y
    variable lower_y
    variable upper_y
    variable mid_x
    variable vref_x
    variable vdd_x
    variable ring
    variable tap
    variable well_outer
    variable tap_y
    variable wells {}

    half 1
    half -1

    # vref well and its tap on the centre line
    set half_width [expr {[row_width] / 2}]
    tap nsub -$half_width -0.145 $half_width 0.145 {0.12 0.06}
    rect metal1 $half_width -0.145 [lindex $vref_x 1] 0.145
    via via1 [expr {([lindex $vref_x 0] + [lindex $vref_x 1]) / 2}] 0 0.4
    well vref -[expr {$half_width + 0.18}] -[expr {$diode_y + $well_outer}] [expr {$half_width + 0.18}] [expr {$diode_y + $well_outer}]

    # columns
    set mid_top [expr {$upper_y + 0.2}]
    set vref_top [expr {$lower_y - 0.55}]
    set vdd_top [expr {$upper_y + $tap_y + $tap / 2}]
    rect metal3 [lindex $mid_x 0] -$mid_top [lindex $mid_x 1] $mid_top
    rect metal2 [lindex $vref_x 0] -$vref_top [lindex $vref_x 1] $vref_top
    rect metal1 [lindex $vdd_x 0] -$vdd_top [lindex $vdd_x 1] $vdd_top

    # substrate ring
    lassign $ring left bottom right top
    tap psub $left $bottom $right [expr {$bottom + $tap}] {0.5 0.06}
    tap psub $left [expr {$top - $tap}] $right $top {0.5 0.06}
    foreach x [list $left [expr {$right - $tap}]] {
        tap psub $x $bottom [expr {$x + $tap}] $top {0.06 0.12}
    }

    # ports in the order of the subcircuit
    set index 1
    foreach {name layer x1 x2} [list vdd metal1 {*}$vdd_x vss metal1 $left [expr {$left + $tap}] vref metal2 {*}$vref_x] {
        pin $name $index $layer $x1 -0.1 $x2 0.1
        incr index
    }

    # drawn n-wells, for spice/dewtrip_reference_wells.spice
    set figures {}
    foreach {net x y} $wells {
        puts [format "dewtrip_reference: n-well on %s, %.3f x %.3f um" $net $x $y]
        lassign [expr {[dict exists $figures $net] ? [dict get $figures $net] : {0 0}}] area perimeter
        dict set figures $net [list [expr {$area + $x * $y}] [expr {$perimeter + 2 * ($x + $y)}]]
    }
    dict for {net figure} $figures {
        puts [format "dewtrip_reference: n-well net %s, area %.3f um2, perimeter %.3f um" $net {*}$figure]
    }
}

namespace eval layout::ladder {
    namespace path ::layout

    variable netlist [file normalize [file join [file dirname [info script]] .. spice dewtrip_ladder.spice]]

    # unit row; the unit's width and length are read from the schematic (unit_size)
    variable unit_w
    variable unit_l
    variable units 83
    variable first_tap 53
    variable well_gap 1.27
    variable bar 0.2

    # capacitor columns, even nodes above the row and odd nodes below
    variable column_gap 1.2
    variable vss_bus {2.0 2.9}
    variable lower_base 3.1
    variable bus_width 1.0
}

# capacitor pairs as the schematic gives them: node -> {upper side, lower side}
proc layout::ladder::pairs {} {
    variable netlist
    set pairs [dict create]
    set handle [open $netlist]
    foreach line [split [read $handle] \n] {
        if {[regexp {^xc([tb])(\d+) \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)} $line -> plate node w l]} {
            if {$w != $l} { error "ladder: capacitor xc$plate$node is not square" }
            dict set pairs $node $plate $w
        }
    }
    close $handle
    return $pairs
}

# the leakage units' width and length as the schematic gives them, the same for every unit
proc layout::ladder::unit_size {} {
    variable netlist
    variable unit_w
    variable unit_l
    set sizes {}
    set handle [open $netlist]
    foreach line [split [read $handle] \n] {
        if {[regexp {^xu\d+ .* sky130_fd_pr__pfet_01v8_lvt w=(\S+) l=(\S+)} $line -> w l]} {
            lappend sizes [list $w $l]
        }
    }
    close $handle
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 1} { error "ladder: the schematic's units are not all of one size ($sizes)" }
    lassign [lindex $sizes 0] unit_w unit_l
}

# offsets of a unit's drawn parts from its centre, as the kit's generator places them for gate length l:
# the source and drain metal columns run from l/2 + 0.03 to l/2 + 0.26, the well's left edge lies at
# l/2 + 0.47, and the n-tap beside the source ends the well at l/2 + 1.18
proc layout::ladder::inner {} { variable unit_l; return [expr {$unit_l / 2 + 0.03}] }
proc layout::ladder::outer {} { variable unit_l; return [expr {$unit_l / 2 + 0.26}] }
proc layout::ladder::well_left {} { variable unit_l; return [expr {$unit_l / 2 + 0.47}] }
proc layout::ladder::well_right {} { variable unit_l; return [expr {$unit_l / 2 + 1.18}] }

# one lvt unit centred on x, gate and n-tap on its source (right side); a dummy has its drain there too
proc layout::ladder::unit {name x dummy} {
    variable unit_w
    variable unit_l
    set inner [inner]
    set outer [outer]
    origin [expr {$x - [well_left]}] [expr {-($unit_w / 2.0 + 0.5)}]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name w $unit_w l $unit_l nf 1 guard 0
    select cell $name
    set bounds [lmap value [box values] { expr {$value * 0.005} }]
    select clear
    if {abs([lindex $bounds 0] + [lindex $bounds 2] - 2 * $x) > 0.01 || abs([lindex $bounds 1] + [lindex $bounds 3]) > 0.01} {
        error "ladder: unit $name is not centred on its place ($bounds)"
    }

    # gate to source, from the gate contact's metal above the channel
    set top [expr {$unit_w / 2.0}]
    set gate [expr {$unit_l / 2 - 0.02}]
    rect m1 [expr {$x - $gate}] [expr {$top + 0.205}] [expr {$x + $outer}] [expr {$top + 0.435}]
    rect m1 [expr {$x + $inner}] $top [expr {$x + $outer}] [expr {$top + 0.435}]
    if {$dummy} {
        rect m1 [expr {$x - $outer}] $top [expr {$x - $gate}] [expr {$top + 0.435}]
    }

    # the lower gate contact's metal, widened to the kit's least metal1 area when the gate is short
    rect m1 [expr {$x - max($gate, 0.2)}] [expr {-$top - 0.435}] [expr {$x + max($gate, 0.2)}] [expr {-$top - 0.205}]

    # n-tap beside the source
    rect nsd [expr {$x + $outer + 0.3}] -0.25 [expr {$x + $outer + 0.74}] 0.25
    rect nsc [expr {$x + $outer + 0.435}] -0.085 [expr {$x + $outer + 0.605}] 0.085
    rect li [expr {$x + $inner + 0.03}] -0.1 [expr {$x + $outer + 0.685}] 0.1

    set well [list [lindex $bounds 0] [expr {min([lindex $bounds 1], -0.43)}] \
        [expr {$x + [well_right]}] [expr {max([lindex $bounds 3], 0.43)}]]
    rect nwell {*}$well
    return $well
}

# capacitor pair of one node: lower capacitor (top plate on the node, bottom on vss) next to the row,
# upper one (bottom plate on the node, top on vrefbuf) beyond it, bottom plates' contact strips to the right
proc layout::ladder::column {node x side upper lower upper_base} {
    variable lower_base

    foreach {kind size base} [list lower $lower $lower_base upper $upper $upper_base] {
        set left [expr {$x - $size / 2 - 0.2}]
        set bottom [expr {$side > 0 ? $base - 0.2 : -($base + $size + 0.2)}]
        origin $left $bottom
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c${kind}_$node w $size l $size
    }
    select clear

    # node wire under the lower capacitor, up to a via stack between the two
    set pad [expr {$upper_base - 0.8}]
    rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $pad $side
    via via2 $x [expr {$side * $pad}] 0.5
    via via3 $x [expr {$side * $pad}] 0.5
    rect m3 [expr {$x - 0.25}] $pad [expr {$x + 0.25}] $upper_base $side
    rect m4 [expr {$x - 0.25}] [expr {$lower_base + $lower / 2}] [expr {$x + 0.25}] $pad $side
}

proc layout::ladder::draw {} {
    variable units
    variable first_tap
    variable well_gap
    variable bar
    variable column_gap
    variable vss_bus
    variable lower_base
    variable bus_width

    unit_size
    set pairs [pairs]
    set widest 0
    set lower_max 0
    set upper_max 0
    dict for {node plates} $pairs {
        set upper [dict get $plates t]
        set lower [dict get $plates b]
        set widest [expr {max($widest, $upper, $lower)}]
        set lower_max [expr {max($lower_max, $lower)}]
        set upper_max [expr {max($upper_max, $upper)}]
    }

    # two columns share the pitch of two units
    set well_width [expr {[well_left] + [well_right]}]
    set pitch [expr {ceil(max($well_width + $well_gap, ($widest + 1.86 + $column_gap) / 2) / 0.05) * 0.05}]
    set upper_base [expr {$lower_base + $lower_max + 2.45}]
    set top_bus [expr {$upper_base + $upper_max + 0.6}]

    # units -1 and units are dummies, shorted to vss and vref
    set wells [dict create]
    for {set j -1} {$j <= $units} {incr j} {
        set x [expr {($j + 1) * $pitch}]
        set dummy [expr {$j < 0 || $j == $units}]
        set well [unit [expr {$dummy ? "dummy" : "unit"}]_[expr {$j < 0 ? "low" : $j}] $x $dummy]
        set net [expr {$j < 0 ? "vss" : ($j + 1 >= $units ? "vref" : "n[expr {$j + 1}]")}]
        lassign $well x1 y1 x2 y2
        dict lappend wells $net [expr {($x2 - $x1) * ($y2 - $y1)}] [expr {2 * ($x2 - $x1 + $y2 - $y1)}]
        if {$j < $units} {
            rect m1 [expr {$x + [inner]}] -$bar [expr {$x + $pitch - [inner]}] $bar
        }
    }

    # node j sits on the bar between units j-1 and j
    set node_x {}
    for {set j 0} {$j <= $units} {incr j} {
        lappend node_x [expr {$j * $pitch + ($pitch + [well_right] - [well_left]) / 2}]
    }

    # substrate tap on vss left of the low dummy
    set x [expr {-[well_left] - 1.2}]
    tap psub [expr {$x - 0.25}] -0.5 [expr {$x + 0.25}] 0.5 {0.165 0.415} {0.08 0.3} {0.05 0.3}
    rect m1 [expr {$x - 0.2}] -$bar [expr {-[inner]}] $bar

    # capacitor columns
    dict for {node plates} $pairs {
        set side [expr {$node % 2 ? -1 : 1}]
        set x [lindex $node_x $node]
        via via1 $x 0 0.5
        column $node $x $side [dict get $plates t] [dict get $plates b] $upper_base
    }

    # vss: node 0 into both buses
    set x [lindex $node_x 0]
    set right [expr {($units + 1) * $pitch + 0.5 * $pitch}]
    via via1 $x 0 0.5
    foreach side {1 -1} {
        rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {[lindex $vss_bus 0] + 0.45}] $side
        via via2 $x [expr {$side * ([lindex $vss_bus 0] + 0.45)}] 0.5
        rect m3 [expr {$x - 0.5}] [lindex $vss_bus 0] $right [lindex $vss_bus 1] $side
        rect m4 [expr {$x - 0.5}] $top_bus [expr {$right + $bus_width}] [expr {$top_bus + $bus_width}] $side
    }

    # vrefbuf buses joined past the high dummy
    rect m4 $right [expr {-$top_bus - $bus_width}] [expr {$right + $bus_width}] [expr {$top_bus + $bus_width}]
    dict for {node plates} $pairs {
        set side [expr {$node % 2 ? -1 : 1}]
        set x [lindex $node_x $node]
        set upper [dict get $plates t]
        rect m4 [expr {$x - 0.25}] [expr {$upper_base + $upper / 2}] [expr {$x + 0.25}] $top_bus $side
    }

    # ports in the schematic's order
    set x [lindex $node_x $units]
    via via1 $x 0 0.5
    pin vref 1 m2 [expr {$x - 0.25}] -0.25 [expr {$x + 0.25}] 0.25
    set x [lindex $node_x 0]
    pin vrefbuf 2 m4 [expr {$x - 0.5}] $top_bus [expr {$x + 0.5}] [expr {$top_bus + $bus_width}]
    pin vss 3 m3 [expr {$x - 0.5}] [lindex $vss_bus 0] [expr {$x + 0.5}] [lindex $vss_bus 1]
    for {set k 0} {$k < 16} {incr k} {
        set node [expr {$first_tap + $k}]
        set x [lindex $node_x $node]
        set side [expr {$node % 2 ? -1 : 1}]
        set y [expr {$side * 1.5}]
        pin tap$k [expr {4 + $k}] m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    # the other nodes are ports for the well cell, labelled on their metal1 bars
    set index 20
    for {set node 1} {$node < $units} {incr node} {
        if {$node >= $first_tap && $node < $first_tap + 16} {
            continue
        }
        set x [lindex $node_x $node]
        pin n$node $index m1 [expr {$x - 0.1}] -0.1 [expr {$x + 0.1}] 0.1
        incr index
    }

    # drawn n-well of every net, for the companion well cell
    dict for {net figures} $wells {
        set area 0
        set perimeter 0
        foreach {a p} $figures {
            set area [expr {$area + $a}]
            set perimeter [expr {$perimeter + $p}]
        }
        puts [format "ladder: n-well %s area %.4f um2 perimeter %.4f um" $net $area $perimeter]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "ladder: cell %.3f x %.3f um, unit pitch %.3f um" [expr {($x2 - $x1) * 0.005}] \
        [expr {($y2 - $y1) * 0.005}] $pitch]
}

namespace eval layout::duplicator {
    namespace path ::layout

    variable unit_w 10
    variable unit_l 0.5
    variable lower_w 5
    variable lower_l 0.35

    # column, input, output, units; dummies at both ends and between the reference columns and the taps
    variable columns {
        {dummy0 {} {} 2}
        {copy vref vrefcopy 12}
        {buffer vrefcopy vrefbuf 48}
        {dummy1 {} {} 2}
    }
    for {set k 0} {$k < 16} {incr k} { lappend columns [list tap$k tap$k dup$k 2] }
    lappend columns {dummy2 {} {} 2}

    # contact, local interconnect and metal1 insets of the rail and well taps
    variable tap_inset {{0.12 0.14} {0.04 0.06} {0.06 0.08}}

    # follower wells stand this far apart, above the 1.27 um n-well spacing
    variable gap 1.5

    # rows, bottom up: follower bottom, lower device bottom, upper device bottom
    variable follower_y 2.0
    variable lower_y 15.2
    variable upper_y 21.8
    variable well_h 11.7
    variable top [expr {$upper_y + $well_h}]

    variable wells {}
}

proc layout::duplicator::device {name width length count x y top} {
    origin $x $y
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name w $width l $length nf $count \
        guard 0 topc $top botc [expr {!$top}]
}

proc layout::duplicator::width {count length} {
    return [expr {$count * ($length + 0.29) + 0.65}]
}

# centre of diffusion strip i of a device at x
proc layout::duplicator::strip {x i length} {
    return [expr {$x + 0.325 + $i * ($length + 0.29)}]
}

proc layout::duplicator::column {x name input output count} {
    variable unit_w
    variable unit_l
    variable lower_w
    variable lower_l
    variable follower_y
    variable lower_y
    variable upper_y
    variable well_h
    variable wells
    variable tap_inset

    set dummy [string match dummy* $name]
    set width [width $count $unit_l]
    # bars over the second strip carry mid and the output between the rows
    set bar0 [expr {$x + 0.955}]
    set bar1 [expr {$x + 1.285}]
    set bar [expr {($bar0 + $bar1) / 2}]

    device upper_$name $unit_w $unit_l $count $x $upper_y 1
    device lower_$name $lower_w $lower_l $count $x $lower_y 1
    device follower_$name $unit_w $unit_l $count $x $follower_y 0

    # follower well on the output, tapped above the follower
    rect nwell $x $follower_y [expr {$x + $width}] [expr {$follower_y + $well_h}]
    lappend wells [list [expr {$dummy ? "vss" : $output}] $width $well_h]
    tap nsub [expr {$x + 0.35}] [expr {$follower_y + 11.0}] [expr {$x + $width - 0.35}] [expr {$follower_y + 11.45}] {*}$tap_inset
    via via1 $bar [expr {$follower_y + 11.225}] 0.32

    # upper device: sources on the rail line, drains on mid
    set y [expr {$upper_y + 1.25}]
    rect metal2 [expr {$x + 0.9}] [expr {$y - 0.25}] [expr {[strip $x [expr {$count - 1}] $unit_l] + 0.2}] [expr {$y + 0.25}]
    for {set i 0} {$i <= $count} {incr i} {
        if {$i % 2 == 0 || $dummy} { via via1 [strip $x $i $unit_l] [expr {$upper_y + 8.75}] 0.32 }
        if {$i % 2 == 1} { via via1 [strip $x $i $unit_l] $y 0.32 }
    }

    # lower device: sources on mid, drains on the output
    set y [expr {$lower_y + 4.25}]
    rect metal2 [expr {$x + 0.15}] [expr {$y - 0.25}] [expr {[strip $x $count $lower_l] + 0.2}] [expr {$y + 0.25}]
    rect metal2 $bar0 $y $bar1 [expr {$upper_y + 1.5}]
    set y [expr {$lower_y + 1.05}]
    if {!$dummy} {
        rect metal2 [expr {$x + 0.8}] [expr {$y - 0.25}] [expr {max([strip $x [expr {$count - 1}] $lower_l] + 0.2, $bar1)}] [expr {$y + 0.25}]
    }
    for {set i 0} {$i <= $count} {incr i} {
        if {$i % 2 == 0 || $dummy} { via via1 [strip $x $i $lower_l] [expr {$lower_y + 4.25}] 0.32 }
        if {$i % 2 == 1 && !$dummy} { via via1 [strip $x $i $lower_l] $y 0.32 }
    }

    # output bar down to the follower sources
    set y [expr {$follower_y + 9.25}]
    rect metal2 $bar0 [expr {$y - 0.25}] $bar1 [expr {$dummy ? $follower_y + 11.45 : $lower_y + 1.3}]
    rect metal2 [expr {$x + ($dummy ? 0.15 : 0.8)}] [expr {$y - 0.25}] [expr {$x + $width - 0.15}] [expr {$y + 0.25}]
    for {set i 0} {$i <= $count} {incr i} {
        if {$i % 2 == 1 || $dummy} { via via1 [strip $x $i $unit_l] $y 0.32 }
        if {$i % 2 == 0 && !$dummy} { via via1 [strip $x $i $unit_l] [expr {$follower_y + 1.25}] 0.32 }
    }

    # follower gates from below, the output on metal3 beside them
    set gate_y [expr {$follower_y + 0.07}]
    rect metal1 [expr {$x + 0.15}] [expr {$follower_y - 0.15}] [expr {$x + $width - 0.15}] [expr {$follower_y + 0.295}]
    set out_x [expr {$x + $width - 0.4}]
    via via2 $out_x $y 0.38
    # a dummy follower sits wholly on vss, which shields the next input from the rail
    if {$dummy} {
        via via2 $out_x [expr {$follower_y + 1.25}] 0.38
        via via1 [expr {$out_x - 0.55}] $gate_y 0.32
        rect metal2 [expr {$out_x - 0.7}] [expr {$gate_y - 0.16}] $out_x [expr {$gate_y + 0.16}]
        via via2 $out_x $gate_y 0.38
        rect metal3 [expr {$out_x - 0.2}] [expr {$gate_y - 0.19}] [expr {$out_x + 0.2}] [expr {$y + 0.19}]
        return
    }
    via via1 [expr {$x + 0.35}] $gate_y 0.32
    rect metal2 [expr {$x + 0.19}] 0 [expr {$x + 0.51}] $gate_y
    rect metal3 [expr {$out_x - 0.2}] 0 [expr {$out_x + 0.2}] [expr {$y + 0.19}]
}

proc layout::duplicator::draw {} {
    variable columns
    variable gap
    variable unit_l
    variable follower_y
    variable lower_y
    variable upper_y
    variable top
    variable tap_inset
    variable wells {}

    # columns side by side, with a rail bar in every gap
    set x $gap
    set bars [list [expr {$gap / 2}]]
    foreach column $columns {
        lassign $column name input output count
        set place($name) $x
        column $x $name $input $output $count
        set x [expr {$x + [width $count $unit_l] + $gap}]
        lappend bars [expr {$x - $gap / 2}]
    }
    set right $x

    # rails: vss and substrate taps below, the rail's well, gate line and taps above
    tap psub 0.3 0.5 [expr {$right - 0.3}] 1.3 {*}$tap_inset
    rect metal1 0 0.4 $right 1.4
    rect metal2 [expr {$gap / 2 - 0.2}] [expr {$follower_y + 1.0}] [expr {$right - $gap / 2 + 0.2}] [expr {$follower_y + 1.5}]
    rect nwell 0 $lower_y $right $top
    tap nsub 0.3 [expr {$upper_y + 11.0}] [expr {$right - 0.3}] [expr {$upper_y + 11.45}] {*}$tap_inset
    rect metal1 0 [expr {$upper_y + 10.515}] $right $top
    rect metal1 0 [expr {$lower_y + 5.515}] $right [expr {$lower_y + 6.45}]
    # second rail tap between the device rows keeps every p-diffusion within 15 um of an n-tap
    tap nsub 0.3 [expr {$lower_y + 6.0}] [expr {$right - 0.3}] [expr {$lower_y + 6.45}] {*}$tap_inset
    rect metal2 [expr {$gap / 2 - 0.2}] [expr {$upper_y + 8.0}] [expr {$right - $gap / 2 + 0.2}] [expr {$upper_y + 9.5}]
    foreach bar $bars {
        rect metal2 [expr {$bar - 0.2}] 0.4 [expr {$bar + 0.2}] [expr {$follower_y + 1.5}]
        via via1 $bar 0.9 0.32
        rect metal2 [expr {$bar - 0.2}] [expr {$lower_y + 5.515}] [expr {$bar + 0.2}] $top
        via via1 $bar [expr {$lower_y + 5.8}] 0.32
        via via1 $bar [expr {$upper_y + 11.1}] 0.32
    }

    # vrefcopy from the copy's output to the buffer's gates
    set copy_out [expr {$place(copy) + [width 12 $unit_l] - 0.4}]
    set buffer_in [expr {$place(buffer) + 0.35}]
    via via2 $buffer_in 0.2 0.38
    rect metal3 [expr {$copy_out - 0.2}] 0 [expr {$buffer_in + 0.19}] 0.4

    # ports in the subcircuit's order, inputs and outputs at the bottom edge
    set index 0
    pin vdd [incr index] metal1 0 [expr {$top - 0.6}] 1.0 $top
    pin vss [incr index] metal1 0 0.4 1.0 1.4
    pin vref [incr index] metal2 [expr {$place(copy) + 0.19}] 0 [expr {$place(copy) + 0.51}] 0.4
    for {set k 0} {$k < 16} {incr k} {
        pin tap$k [incr index] metal2 [expr {$place(tap$k) + 0.19}] 0 [expr {$place(tap$k) + 0.51}] 0.4
    }
    pin vrefcopy [incr index] metal3 [expr {$copy_out - 0.2}] 0 [expr {$copy_out + 0.2}] 0.4
    set out [expr {$place(buffer) + [width 48 $unit_l] - 0.4}]
    pin vrefbuf [incr index] metal3 [expr {$out - 0.2}] 0 [expr {$out + 0.2}] 0.4
    for {set k 0} {$k < 16} {incr k} {
        set out [expr {$place(tap$k) + [width 2 $unit_l] - 0.4}]
        pin dup$k [incr index] metal3 [expr {$out - 0.2}] 0 [expr {$out + 0.2}] 0.4
    }

    # n-well figures per net, for the well diodes of the schematic
    lappend wells [list vdd $right [expr {$top - $lower_y}]]
    set names {}
    foreach well $wells {
        lassign $well net w h
        if {$net ni $names} { lappend names $net; set area($net) 0; set perimeter($net) 0 }
        set area($net) [expr {$area($net) + $w * $h}]
        set perimeter($net) [expr {$perimeter($net) + 2 * ($w + $h)}]
    }
    foreach net $names {
        puts [format "dewtrip_duplicator: n-well %-9s area %8.2f um2 perimeter %7.2f um" $net $area($net) $perimeter($net)]
    }
    puts [format "dewtrip_duplicator: %.2f x %.2f um" $right $top]
}

# each block in its own cell, written as GDS for sign-off
foreach block $blocks {
    set cell dewtrip_$block
    load $cell -silent

    # a rerun loads the cell saved last time, whose generated devices were never written
    box values -2000um -2000um 2000um 2000um
    select area
    delete
    select clear

    layout::${block}::draw
    select top cell
    cd $out
    save $cell
    gds write $cell.gds
    puts "core.tcl: wrote [file join $out $cell.gds]"
}

quit -noprompt
