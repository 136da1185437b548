* reference_block: drop of vref after a supply fall from 1.98 V to 1.5 V, on its held rail and loaded as in the monitor
.include ../spice/dewtrip_quiet.spice
.include ../spice/dewtrip_reference.spice
.include ../spice/dewtrip_reference_wells.spice
.include ../spice/dewtrip_duplicator.spice
.include ../spice/dewtrip_duplicator_wells.spice
.include ../spice/dewtrip_ladder.spice
.include ../spice/dewtrip_ladder_wells.spice

* on its few pA at ss_cold vref needs about 60 ms to settle within 0.1 mV, so the supply holds
* 120 ms before the fall
vsupply supply 0 pwl(0 0 10u 1.98 120m 1.98 120.0048m 1.5 120.2m 1.5)
rsupply supply vdd 100

* reference on its held rail
xquiet vdd 0 vquiet dewtrip_quiet
vprobe vquiet referencesupply 0
xreference referencesupply 0 vref dewtrip_reference
xreference_wells referencesupply 0 vref dewtrip_reference_wells

* load as in the monitor: the duplicator on its own held rail, its vrefbuf column driving the ladder
* the monitor holds the columns' rail with three held-rail cells
xquietcolumns1 vdd 0 vcolumns dewtrip_quiet
xquietcolumns2 vdd 0 vcolumns dewtrip_quiet
xquietcolumns3 vdd 0 vcolumns dewtrip_quiet
vtaps tapsource 0 pwl(0 0 10u 0.3)
rtaps tapsource taps 100k
xload vcolumns 0 vref taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps vrefcopy vrefbuf
+ dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator
xload_wells vcolumns 0 vref taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps vrefcopy vrefbuf
+ dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator_wells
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

.save v(vdd) v(vref) i(vprobe)
.tran 10u 120.2m
.control
run
meas tran vref_v find v(vref) at=120m
meas tran earlier_v find v(vref) at=110m
meas tran current_a avg i(vprobe) from=110m to=120m

* read 50 us after vdd reaches 1.5 V, which is later than 50 us after it crosses the trip point
meas tran fallen_v find v(vref) at=120.0548m

let current_pa = current_a * 1e12
let settle_drift_mv = (vref_v - earlier_v) * 1e3
let fall_drop_mv = (vref_v - fallen_v) * 1e3
print vref_v current_pa settle_drift_mv fall_drop_mv
.endc
.end
