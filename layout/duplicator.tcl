namespace eval layout::duplicator {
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

    variable ports {vdd vss vref}
    for {set k 0} {$k < 16} {incr k} { lappend ports tap$k }
    lappend ports vrefcopy vrefbuf
    for {set k 0} {$k < 16} {incr k} { lappend ports dup$k }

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

proc layout::duplicator::rect {layer x0 y0 x1 y1} {
    foreach name {x0 y0 x1 y1} {
        set $name [format %.3fum [expr {round([set $name] * 200) / 200.0}]]
    }
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc layout::duplicator::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc layout::duplicator::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# tap strip from diffusion to metal1
proc layout::duplicator::tap {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.14}] [expr {$x1 - 0.12}] [expr {$y1 - 0.14}]
    rect locali [expr {$x0 + 0.04}] [expr {$y0 + 0.06}] [expr {$x1 - 0.04}] [expr {$y1 - 0.06}]
    rect metal1 [expr {$x0 + 0.06}] [expr {$y0 + 0.08}] [expr {$x1 - 0.06}] [expr {$y1 - 0.08}]
    rect viali [expr {$x0 + 0.12}] [expr {$y0 + 0.14}] [expr {$x1 - 0.12}] [expr {$y1 - 0.14}]
}

proc layout::duplicator::device {name width length count x y top} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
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
    tap nsubstratendiff nsubstratencontact [expr {$x + 0.35}] [expr {$follower_y + 11.0}] [expr {$x + $width - 0.35}] [expr {$follower_y + 11.45}]
    via1 $bar [expr {$follower_y + 11.225}]

    # upper device: sources on the rail line, drains on mid
    set y [expr {$upper_y + 1.25}]
    rect metal2 [expr {$x + 0.9}] [expr {$y - 0.25}] [expr {[strip $x [expr {$count - 1}] $unit_l] + 0.2}] [expr {$y + 0.25}]
    for {set i 0} {$i <= $count} {incr i} {
        if {$i % 2 == 0 || $dummy} { via1 [strip $x $i $unit_l] [expr {$upper_y + 8.75}] }
        if {$i % 2 == 1} { via1 [strip $x $i $unit_l] $y }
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
        if {$i % 2 == 0 || $dummy} { via1 [strip $x $i $lower_l] [expr {$lower_y + 4.25}] }
        if {$i % 2 == 1 && !$dummy} { via1 [strip $x $i $lower_l] $y }
    }

    # output bar down to the follower sources
    set y [expr {$follower_y + 9.25}]
    rect metal2 $bar0 [expr {$y - 0.25}] $bar1 [expr {$dummy ? $follower_y + 11.45 : $lower_y + 1.3}]
    rect metal2 [expr {$x + ($dummy ? 0.15 : 0.8)}] [expr {$y - 0.25}] [expr {$x + $width - 0.15}] [expr {$y + 0.25}]
    for {set i 0} {$i <= $count} {incr i} {
        if {$i % 2 == 1 || $dummy} { via1 [strip $x $i $unit_l] $y }
        if {$i % 2 == 0 && !$dummy} { via1 [strip $x $i $unit_l] [expr {$follower_y + 1.25}] }
    }

    # follower gates from below, the output on metal3 beside them
    set gate_y [expr {$follower_y + 0.07}]
    rect metal1 [expr {$x + 0.15}] [expr {$follower_y - 0.15}] [expr {$x + $width - 0.15}] [expr {$follower_y + 0.295}]
    set out_x [expr {$x + $width - 0.4}]
    via2 $out_x $y
    # a dummy follower sits wholly on vss, which shields the next input from the rail
    if {$dummy} {
        via2 $out_x [expr {$follower_y + 1.25}]
        via1 [expr {$out_x - 0.55}] $gate_y
        rect metal2 [expr {$out_x - 0.7}] [expr {$gate_y - 0.16}] $out_x [expr {$gate_y + 0.16}]
        via2 $out_x $gate_y
        rect metal3 [expr {$out_x - 0.2}] [expr {$gate_y - 0.19}] [expr {$out_x + 0.2}] [expr {$y + 0.19}]
        return
    }
    via1 [expr {$x + 0.35}] $gate_y
    rect metal2 [expr {$x + 0.19}] 0 [expr {$x + 0.51}] $gate_y
    rect metal3 [expr {$out_x - 0.2}] 0 [expr {$out_x + 0.2}] [expr {$y + 0.19}]
}

proc layout::duplicator::pin {name layer x0 y0 x1 y1} {
    variable ports
    rect $layer $x0 $y0 $x1 $y1
    label $name center $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

proc layout::duplicator::draw {} {
    variable columns
    variable gap
    variable unit_l
    variable follower_y
    variable lower_y
    variable upper_y
    variable top
    variable wells {}

    # a rerun loads the cell saved last time, whose generated devices were never written
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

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
    tap psubstratepdiff psubstratepcontact 0.3 0.5 [expr {$right - 0.3}] 1.3
    rect metal1 0 0.4 $right 1.4
    rect metal2 [expr {$gap / 2 - 0.2}] [expr {$follower_y + 1.0}] [expr {$right - $gap / 2 + 0.2}] [expr {$follower_y + 1.5}]
    rect nwell 0 $lower_y $right $top
    tap nsubstratendiff nsubstratencontact 0.3 [expr {$upper_y + 11.0}] [expr {$right - 0.3}] [expr {$upper_y + 11.45}]
    rect metal1 0 [expr {$upper_y + 10.515}] $right $top
    rect metal1 0 [expr {$lower_y + 5.515}] $right [expr {$lower_y + 6.45}]
    # second rail tap between the device rows keeps every p-diffusion within 15 um of an n-tap
    tap nsubstratendiff nsubstratencontact 0.3 [expr {$lower_y + 6.0}] [expr {$right - 0.3}] [expr {$lower_y + 6.45}]
    rect metal2 [expr {$gap / 2 - 0.2}] [expr {$upper_y + 8.0}] [expr {$right - $gap / 2 + 0.2}] [expr {$upper_y + 9.5}]
    foreach bar $bars {
        rect metal2 [expr {$bar - 0.2}] 0.4 [expr {$bar + 0.2}] [expr {$follower_y + 1.5}]
        via1 $bar 0.9
        rect metal2 [expr {$bar - 0.2}] [expr {$lower_y + 5.515}] [expr {$bar + 0.2}] $top
        via1 $bar [expr {$lower_y + 5.8}]
        via1 $bar [expr {$upper_y + 11.1}]
    }

    # vrefcopy from the copy's output to the buffer's gates
    set copy_out [expr {$place(copy) + [width 12 $unit_l] - 0.4}]
    set buffer_in [expr {$place(buffer) + 0.35}]
    via2 $buffer_in 0.2
    rect metal3 [expr {$copy_out - 0.2}] 0 [expr {$buffer_in + 0.19}] 0.4

    # ports in the subcircuit's order, inputs and outputs at the bottom edge
    pin vdd metal1 0 [expr {$top - 0.6}] 1.0 $top
    pin vss metal1 0 0.4 1.0 1.4
    pin vref metal2 [expr {$place(copy) + 0.19}] 0 [expr {$place(copy) + 0.51}] 0.4
    for {set k 0} {$k < 16} {incr k} {
        pin tap$k metal2 [expr {$place(tap$k) + 0.19}] 0 [expr {$place(tap$k) + 0.51}] 0.4
    }
    pin vrefcopy metal3 [expr {$copy_out - 0.2}] 0 [expr {$copy_out + 0.2}] 0.4
    set out [expr {$place(buffer) + [width 48 $unit_l] - 0.4}]
    pin vrefbuf metal3 [expr {$out - 0.2}] 0 [expr {$out + 0.2}] 0.4
    for {set k 0} {$k < 16} {incr k} {
        set out [expr {$place(tap$k) + [width 2 $unit_l] - 0.4}]
        pin dup$k metal3 [expr {$out - 0.2}] 0 [expr {$out + 0.2}] 0.4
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
