# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# LAYOUT_BLOCKS limits the blocks drawn, for example "ladder"

set here [file dirname [file normalize [info script]]]
set out [file normalize [file join $here .. build layout]]
file mkdir $out

set blocks {reference ladder duplicator}
if {[info exists env(LAYOUT_BLOCKS)] && $env(LAYOUT_BLOCKS) ne ""} {
    set blocks $env(LAYOUT_BLOCKS)
}

foreach block $blocks {
    source [file join $here $block.tcl]
}

# each block in its own cell, written as GDS for sign-off
foreach block $blocks {
    set cell dewtrip_$block
    load $cell -silent
    layout::${block}::draw
    select top cell
    cd $out
    save $cell
    gds write $cell.gds
    puts "core.tcl: wrote [file join $out $cell.gds]"
}

quit -noprompt
