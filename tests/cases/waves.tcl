# Known-answer waveforms for the measurement tests, written as ngspice's wrdata would
# (one time column, a header of vector names).

namespace eval wave {}

proc wave::write {path rows} {
    set handle [open $path w]
    puts $handle "time v(vdd) v(rstn)"
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.9e $value}] " "]
    }
    close $handle
    return $path
}

# VDD sweeps 1.50 -> 1.70 V and back; RSTN rises from 0 to VDD while VDD goes 1.62 -> 1.64 V
# and falls from VDD to 0 while VDD goes 1.62 -> 1.60 V, so it crosses VDD/2 at 1.63 V up
# and 1.61 V down: trip 1.62 V.
proc wave::sweep {path} {
    set rows {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-6}]
        if {$step <= 2000} {
            set vdd [expr {1.50 + 0.2 * $step / 2000.0}]
            set share [expr {min(max(($vdd - 1.62) / 0.02, 0.0), 1.0)}]
        } else {
            set vdd [expr {1.70 - 0.2 * ($step - 2000) / 2000.0}]
            set share [expr {min(max(($vdd - 1.60) / 0.02, 0.0), 1.0)}]
        }
        lappend rows [list $time $vdd [expr {$share * $vdd}]]
    }
    write $path $rows
}

# VDD ramps 0 -> 1.98 V in 1 ms; RSTN has a 300 mV pulse near VDD = 1.0 V and the given
# pulse near VDD = 1.60 V, then follows VDD from 0 at 1.68 V to full at 1.70 V, so it
# passes 90% of VDD at 1.698 V and half of it at 1.69 V.
proc wave::ramp {path {late 0.0}} {
    set rows {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 0.5e-6}]
        set vdd [expr {1.98 * $step / 2000.0}]
        set rstn [expr {$vdd * min(max(($vdd - 1.68) / 0.02, 0.0), 1.0)}]
        if {abs($vdd - 1.0) < 0.005} {
            set rstn 0.3
        }
        if {abs($vdd - 1.60) < 0.005} {
            set rstn $late
        }
        lappend rows [list $time $vdd $rstn]
    }
    write $path $rows
}

# VDD holds 1.8 V for 10 us, then falls at 0.1 V/us to 1.5 V (it passes 1.62 V at 11.8 us);
# RSTN equals VDD until 30 us, then falls linearly to 0 at 40 us, so it passes 10% of VDD
# (0.15 V) at 39 us and half of VDD at 35 us.
proc wave::fall {path} {
    set rows {}
    for {set step 0} {$step <= 600} {incr step} {
        set time [expr {$step * 0.1e-6}]
        set vdd [expr {$time < 10e-6 ? 1.8 : max(1.5, 1.8 - 0.1e6 * ($time - 10e-6))}]
        set rstn [expr {$vdd * min(max((40e-6 - $time) / 10e-6, 0.0), 1.0)}]
        lappend rows [list $time $vdd $rstn]
    }
    write $path $rows
}
