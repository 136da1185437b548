* duplicator_block: shift of every column output between VDD = 1.62 V and 1.98 V, each read once settled
.include ../spice/dewtrip_quiet.spice
.include ../spice/dewtrip_duplicator.spice
.include ../spice/dewtrip_duplicator_wells.spice
.include ../spice/dewtrip_ladder.spice
.include ../spice/dewtrip_ladder_wells.spice

* working levels in the monitor at tt
.param vref_v=0.52 top_v=0.48 units=83 first_tap=53

* at ss_cold the outputs settle within 0.05 mV about 60 ms after power-up and 40 ms after the step,
* so each level is held for 150 ms
vsupply supply 0 pwl(0 0 10u 1.62 150m 1.62 150.01m 1.98 300m 1.98)
rsupply supply vdd 100
* the monitor holds the columns' rail with three held-rail cells
xquietcolumns1 vdd 0 vcolumns dewtrip_quiet
xquietcolumns2 vdd 0 vcolumns dewtrip_quiet
xquietcolumns3 vdd 0 vcolumns dewtrip_quiet

* inputs from sources through 100 kOhm
vrefsource reflevel 0 {vref_v}
rref reflevel vref 100k
vtapsource0 taplevel0 0 {top_v * (first_tap + 0) / units}
rtap0 taplevel0 tap0 100k
vtapsource1 taplevel1 0 {top_v * (first_tap + 1) / units}
rtap1 taplevel1 tap1 100k
vtapsource2 taplevel2 0 {top_v * (first_tap + 2) / units}
rtap2 taplevel2 tap2 100k
vtapsource3 taplevel3 0 {top_v * (first_tap + 3) / units}
rtap3 taplevel3 tap3 100k
vtapsource4 taplevel4 0 {top_v * (first_tap + 4) / units}
rtap4 taplevel4 tap4 100k
vtapsource5 taplevel5 0 {top_v * (first_tap + 5) / units}
rtap5 taplevel5 tap5 100k
vtapsource6 taplevel6 0 {top_v * (first_tap + 6) / units}
rtap6 taplevel6 tap6 100k
vtapsource7 taplevel7 0 {top_v * (first_tap + 7) / units}
rtap7 taplevel7 tap7 100k
vtapsource8 taplevel8 0 {top_v * (first_tap + 8) / units}
rtap8 taplevel8 tap8 100k
vtapsource9 taplevel9 0 {top_v * (first_tap + 9) / units}
rtap9 taplevel9 tap9 100k
vtapsource10 taplevel10 0 {top_v * (first_tap + 10) / units}
rtap10 taplevel10 tap10 100k
vtapsource11 taplevel11 0 {top_v * (first_tap + 11) / units}
rtap11 taplevel11 tap11 100k
vtapsource12 taplevel12 0 {top_v * (first_tap + 12) / units}
rtap12 taplevel12 tap12 100k
vtapsource13 taplevel13 0 {top_v * (first_tap + 13) / units}
rtap13 taplevel13 tap13 100k
vtapsource14 taplevel14 0 {top_v * (first_tap + 14) / units}
rtap14 taplevel14 tap14 100k
vtapsource15 taplevel15 0 {top_v * (first_tap + 15) / units}
rtap15 taplevel15 tap15 100k

xdut vcolumns 0 vref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefcopy vrefbuf
+ dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator
xdut_wells vcolumns 0 vref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefcopy vrefbuf
+ dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator_wells

* vrefbuf drives the ladder as in the monitor
xladder vrefbuf vrefbuf 0 ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 ladder6 ladder7 ladder8 ladder9 ladder10
+ ladder11 ladder12 ladder13 ladder14 ladder15
+ ladder_n1 ladder_n2 ladder_n3 ladder_n4 ladder_n5 ladder_n6 ladder_n7 ladder_n8 ladder_n9
+ ladder_n10 ladder_n11 ladder_n12 ladder_n13 ladder_n14 ladder_n15 ladder_n16 ladder_n17 ladder_n18
+ ladder_n19 ladder_n20 ladder_n21 ladder_n22 ladder_n23 ladder_n24 ladder_n25 ladder_n26 ladder_n27
+ ladder_n28 ladder_n29 ladder_n30 ladder_n31 ladder_n32 ladder_n33 ladder_n34 ladder_n35 ladder_n36
+ ladder_n37 ladder_n38 ladder_n39 ladder_n40 ladder_n41 ladder_n42 ladder_n43 ladder_n44 ladder_n45
+ ladder_n46 ladder_n47 ladder_n48 ladder_n49 ladder_n50 ladder_n51 ladder_n52 ladder_n69 ladder_n70
+ ladder_n71 ladder_n72 ladder_n73 ladder_n74 ladder_n75 ladder_n76 ladder_n77 ladder_n78 ladder_n79
+ ladder_n80 ladder_n81 ladder_n82 dewtrip_ladder
xladder_wells vrefbuf vrefbuf 0 ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 ladder6 ladder7 ladder8 ladder9 ladder10
+ ladder11 ladder12 ladder13 ladder14 ladder15
+ ladder_n1 ladder_n2 ladder_n3 ladder_n4 ladder_n5 ladder_n6 ladder_n7 ladder_n8 ladder_n9
+ ladder_n10 ladder_n11 ladder_n12 ladder_n13 ladder_n14 ladder_n15 ladder_n16 ladder_n17 ladder_n18
+ ladder_n19 ladder_n20 ladder_n21 ladder_n22 ladder_n23 ladder_n24 ladder_n25 ladder_n26 ladder_n27
+ ladder_n28 ladder_n29 ladder_n30 ladder_n31 ladder_n32 ladder_n33 ladder_n34 ladder_n35 ladder_n36
+ ladder_n37 ladder_n38 ladder_n39 ladder_n40 ladder_n41 ladder_n42 ladder_n43 ladder_n44 ladder_n45
+ ladder_n46 ladder_n47 ladder_n48 ladder_n49 ladder_n50 ladder_n51 ladder_n52 ladder_n69 ladder_n70
+ ladder_n71 ladder_n72 ladder_n73 ladder_n74 ladder_n75 ladder_n76 ladder_n77 ladder_n78 ladder_n79
+ ladder_n80 ladder_n81 ladder_n82 dewtrip_ladder_wells

* selector load: code 8 on, fifteen switches off, and the bus
xswitch0 dup0 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch1 dup1 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch2 dup2 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch3 dup3 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch4 dup4 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch5 dup5 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch6 dup6 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch7 dup7 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch8 dup8 vdd bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch9 dup9 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch10 dup10 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch11 dup11 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch12 dup12 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch13 dup13 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch14 dup14 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch15 dup15 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbus bus 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

.save v(vdd) v(vcolumns) v(vrefcopy) v(vrefbuf) v(dup0) v(dup1) v(dup2) v(dup3) v(dup4) v(dup5) v(dup6)
+ v(dup7) v(dup8) v(dup9) v(dup10) v(dup11) v(dup12) v(dup13) v(dup14) v(dup15)
.control
tran 50u 300m
foreach node vrefcopy vrefbuf dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15
  meas tran low_$node avg v($node) from=140m to=150m
  meas tran lowearlier_$node avg v($node) from=120m to=130m
  meas tran high_$node avg v($node) from=290m to=300m
  meas tran highearlier_$node avg v($node) from=270m to=280m
end

* signed shift of largest magnitude, and the last drift of any output before each reading
let shift_worst = 0
let drift_worst = 0
set worst_node = none
foreach node vrefcopy vrefbuf dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15
  let shift = high_$node - low_$node
  if abs(shift) > abs(shift_worst)
    let shift_worst = shift
    set worst_node = $node
  end
  let drift = abs(low_$node - lowearlier_$node)
  if drift > drift_worst
    let drift_worst = drift
  end
  let drift = abs(high_$node - highearlier_$node)
  if drift > drift_worst
    let drift_worst = drift
  end
end

echo largest shift on $worst_node
let supply_shift_mv = shift_worst * 1e3
let settle_drift_mv = drift_worst * 1e3
print supply_shift_mv settle_drift_mv
.endc
.end
