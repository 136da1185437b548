namespace eval layout::reference {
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

proc layout::reference::rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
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

# tap strip of one diffusion type from x1 to x2, centred on y, with contacts up to metal1 kept
# inset from its ends
proc layout::reference::tap_strip {kind x1 x2 y {inset 0.12}} {
    variable tap
    set half [expr {$tap / 2}]
    rect ${kind}diff $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect ${kind}diffcont [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect viali [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# via1 on diffusion strip j at height y, with its metal1 pad
proc layout::reference::strip_via {j y} {
    set x [strip_x $j]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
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
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $left] [format %.3fum $bottom]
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
            strip_via $j [expr {$s * $y}]
        }
    }
    rect metal2 [expr {[strip_x 2] - 0.2}] [expr {$s * $y - 0.2}] [lindex $mid_x 1] [expr {$s * $y + 0.2}]

    # vdd well tap, joined to the gate bar
    tap_strip nsub -[expr {[row_width] / 2}] [expr {[row_width] / 2}] [expr {$s * $tap_at}]
    rect metal1 [expr {[row_width] / 2}] [expr {$s * ($tap_at - 0.145)}] [lindex $vdd_x 1] [expr {$s * ($tap_at + 0.145)}]
    well vdd -[expr {[row_width] / 2 + 0.18}] [expr {$s * ($lower_y - $well_inner)}] [expr {[row_width] / 2 + 0.18}] [expr {$s * ($tap_at + 0.325)}]

    # lower row: gate bar, sources on the mid bus, drains on the vref bus
    set y $lower_y
    rect metal1 -$edge [expr {$s * ($y + $pad_low)}] $edge [expr {$s * ($y + $pad_high)}]
    for {set j 0} {$j <= $last} {incr j} {
        if {$j % 2 == 1 || $j == 0 || $j == $last} {
            strip_via $j [expr {$s * ($y + 0.75)}]
        } else {
            strip_via $j [expr {$s * ($y - 0.75)}]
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
    tap_strip psub [lindex $ring 0] [expr {[row_width] / 2}] [expr {$s * $gap_y}] 0.5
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

    # a rerun loads the cell saved last time, whose generated devices were never written
    box values -100um -100um 100um 100um
    select area
    delete
    select clear

    half 1
    half -1

    # vref well and its tap on the centre line
    set half_width [expr {[row_width] / 2}]
    tap_strip nsub -$half_width $half_width 0
    rect metal1 $half_width -0.145 [lindex $vref_x 1] 0.145
    rect metal1 [lindex $vref_x 0] -0.2 [lindex $vref_x 1] 0.2
    rect via1 [expr {[lindex $vref_x 0] + 0.07}] -0.13 [expr {[lindex $vref_x 1] - 0.07}] 0.13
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
    tap_strip psub $left $right [expr {$bottom + $tap / 2}] 0.5
    tap_strip psub $left $right [expr {$top - $tap / 2}] 0.5
    foreach x [list [expr {$left + $tap / 2}] [expr {$right - $tap / 2}]] {
        rect psubdiff [expr {$x - $tap / 2}] $bottom [expr {$x + $tap / 2}] $top
        rect psubdiffcont [expr {$x - 0.085}] [expr {$bottom + 0.12}] [expr {$x + 0.085}] [expr {$top - 0.12}]
        rect locali [expr {$x - $tap / 2}] $bottom [expr {$x + $tap / 2}] $top
        rect viali [expr {$x - 0.085}] [expr {$bottom + 0.12}] [expr {$x + 0.085}] [expr {$top - 0.12}]
        rect metal1 [expr {$x - $tap / 2}] $bottom [expr {$x + $tap / 2}] $top
    }

    # ports in the order of the subcircuit
    set index 1
    foreach {name layer x1 x2} [list vdd metal1 {*}$vdd_x vss metal1 $left [expr {$left + $tap}] vref metal2 {*}$vref_x] {
        rect $layer $x1 -0.1 $x2 0.1
        label $name c $layer
        port make $index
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
