* ladder_unit: resistance and capacitance of one leakage unit, and the ladder's settling time constant
.include ../spice/dewtrip_ladder.spice
.include ../spice/dewtrip_ladder_wells.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100

* vref at vdd/4 from a divider far stiffer than the ladder
rtop vdd vsource 3meg
rbottom vsource 0 1meg
vprobe vsource vref dc 0 ac 1
xdut vref vsource 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ ladder_n1 ladder_n2 ladder_n3 ladder_n4 ladder_n5 ladder_n6 ladder_n7 ladder_n8 ladder_n9
+ ladder_n10 ladder_n11 ladder_n12 ladder_n13 ladder_n14 ladder_n15 ladder_n16 ladder_n17 ladder_n18
+ ladder_n19 ladder_n20 ladder_n21 ladder_n22 ladder_n23 ladder_n24 ladder_n25 ladder_n26 ladder_n27
+ ladder_n28 ladder_n29 ladder_n30 ladder_n31 ladder_n32 ladder_n33 ladder_n34 ladder_n35 ladder_n36
+ ladder_n37 ladder_n38 ladder_n39 ladder_n40 ladder_n41 ladder_n42 ladder_n43 ladder_n44 ladder_n45
+ ladder_n46 ladder_n47 ladder_n48 ladder_n49 ladder_n50 ladder_n51 ladder_n52 ladder_n69 ladder_n70
+ ladder_n71 ladder_n72 ladder_n73 ladder_n74 ladder_n75 ladder_n76 ladder_n77 ladder_n78 ladder_n79
+ ladder_n80 ladder_n81 ladder_n82 dewtrip_ladder
xdut_wells vref vsource 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ ladder_n1 ladder_n2 ladder_n3 ladder_n4 ladder_n5 ladder_n6 ladder_n7 ladder_n8 ladder_n9
+ ladder_n10 ladder_n11 ladder_n12 ladder_n13 ladder_n14 ladder_n15 ladder_n16 ladder_n17 ladder_n18
+ ladder_n19 ladder_n20 ladder_n21 ladder_n22 ladder_n23 ladder_n24 ladder_n25 ladder_n26 ladder_n27
+ ladder_n28 ladder_n29 ladder_n30 ladder_n31 ladder_n32 ladder_n33 ladder_n34 ladder_n35 ladder_n36
+ ladder_n37 ladder_n38 ladder_n39 ladder_n40 ladder_n41 ladder_n42 ladder_n43 ladder_n44 ladder_n45
+ ladder_n46 ladder_n47 ladder_n48 ladder_n49 ladder_n50 ladder_n51 ladder_n52 ladder_n69 ladder_n70
+ ladder_n71 ladder_n72 ladder_n73 ladder_n74 ladder_n75 ladder_n76 ladder_n77 ladder_n78 ladder_n79
+ ladder_n80 ladder_n81 ladder_n82 dewtrip_ladder_wells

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
