# start-up and settled current of the bias generator on a ramp from 0 V. The ramp time is the
# run's ramp_us where a row gives one, else 1 ms, which a plain deck could not default.
source [file join [file dirname [info script]] search.tcl]

set ramp_us [expr {[info exists env(SIGNOFF_RAMP_US)] ? $env(SIGNOFF_RAMP_US) : 1000}]
set ramp [expr {$ramp_us * 1e-6}]
set vdd [search::setting VDD]
set folder [search::setting DIR]
set deck [file join $folder bias.sp]
set log [file join $folder bias.log]

set handle [open $deck w]
puts $handle "* bias: ramp of $ramp_us us to $vdd V"
puts $handle ".include \"[search::setting HEADER]\""
puts $handle ".include \"[search::setting NETLIST]\""
puts $handle "vsupply supply 0 pwl(0 0 [format %.6g $ramp] $vdd [format %.6g [expr {$ramp + 3e-3}]] $vdd)"
puts $handle "rsupply supply vdd 100"
puts $handle "xdut vdd 0 nbias pbias start dewtrip_bias"
puts $handle ""
puts $handle "* copy of the nmos line, drain held at 1 V"
puts $handle "xcopy drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"
puts $handle "vsense one drain 0"
puts $handle "vone one 0 1"
puts $handle ""
puts $handle "* pmos line loaded as in the comparator"
puts $handle "xload pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58"
puts $handle "vload pload 0 0.5"
puts $handle ".save v(vdd) i(vsense) i(vsupply) i(vload)"
puts $handle ".tran 1u [format %.6g [expr {$ramp + 2.5e-3}]] 0 [format %.4g [expr {min($ramp / 100.0, 5e-6)}]]"
puts $handle ".control"
puts $handle "run"
puts $handle "let copy_na = i(vsense) * 1e9"
puts $handle "let tend = time\[length(time) - 1\]"
puts $handle "let tfrom = tend - 0.5m"
puts $handle "meas tran copy_avg avg copy_na from=\$&tfrom to=\$&tend"
puts $handle "meas tran pmos_avg avg i(vload) from=\$&tfrom to=\$&tend"
puts $handle "meas tran supply_avg avg i(vsupply) from=\$&tfrom to=\$&tend"
puts $handle "let half = copy_avg / 2"
puts $handle "meas tran vdd_half find v(vdd) when copy_na=\$&half rise=1"
puts $handle "let pbias_na = pmos_avg * 1e9"
puts $handle "let block_na = -supply_avg * 1e9 - pbias_na"
puts $handle "echo RESULT settled_na \$&copy_avg ready_v \$&vdd_half pbias_na \$&pbias_na block_na \$&block_na"
puts $handle ".endc"
puts $handle ".end"
close $handle

set text [search::run_ngspice $deck $log]
if {![regexp -line {^RESULT (.*)$} $text -> pairs] || [llength $pairs] != 8} {
    error "bias: no result line in $log"
}
foreach {name value} $pairs {
    if {![string is double -strict $value]} {
        error "bias: $name is '$value' in $log"
    }
    search::report $name $value
}
