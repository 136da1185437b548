* ladder_unit: resistance and capacitance of one leakage unit, and the ladder's settling time constant
.include ../spice/dewtrip_ladder.spice
.include ../spice/dewtrip_ladder_wells.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100

* vref at vdd/4 from a divider far stiffer than the ladder
rtop vdd vsource 3meg
rbottom vsource 0 1meg
vprobe vsource vref dc 0 ac 1
xdut vref vsource 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 dewtrip_ladder
xdut_wells vref vsource 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 dewtrip_ladder_wells

.control
op
let step = v(tap1) - v(tap0)
let units = v(vref) / step
let ru_gohm = step / i(vprobe) * 1e-9
print units ru_gohm

* the node below vref is held by its capacitor pair, so the port sees one unit and its well
ac lin 1 100meg 100meg
let cu_ff = mag(imag(i(vprobe))) / (2 * pi * 1e8) * 1e15
let rucu_us = op1.ru_gohm * cu_ff
let ladder_tau_ms = op1.units * op1.units * rucu_us / (pi * pi) * 1e-3
print cu_ff rucu_us ladder_tau_ms
.endc
.end
