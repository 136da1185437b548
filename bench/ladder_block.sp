* ladder_block: taps 100 us after the ladder's top is driven from 0 V, against their dc levels
.include ../spice/dewtrip_quiet.spice
.include ../spice/dewtrip_ladder.spice
.include ../spice/dewtrip_ladder_wells.spice
.include ../spice/dewtrip_duplicator.spice
.include ../spice/dewtrip_duplicator_wells.spice

* vrefbuf level in the monitor at tt
.param top_v=0.48

* supply and top rise together in 10 us
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100
vdrive drive 0 dc {top_v} pwl(0 0 10u {top_v})
rdrive drive top 100k

* both top ports on the drive, as the monitor ties them to vrefbuf
xdut top top 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ ladder_n1 ladder_n2 ladder_n3 ladder_n4 ladder_n5 ladder_n6 ladder_n7 ladder_n8 ladder_n9
+ ladder_n10 ladder_n11 ladder_n12 ladder_n13 ladder_n14 ladder_n15 ladder_n16 ladder_n17 ladder_n18
+ ladder_n19 ladder_n20 ladder_n21 ladder_n22 ladder_n23 ladder_n24 ladder_n25 ladder_n26 ladder_n27
+ ladder_n28 ladder_n29 ladder_n30 ladder_n31 ladder_n32 ladder_n33 ladder_n34 ladder_n35 ladder_n36
+ ladder_n37 ladder_n38 ladder_n39 ladder_n40 ladder_n41 ladder_n42 ladder_n43 ladder_n44 ladder_n45
+ ladder_n46 ladder_n47 ladder_n48 ladder_n49 ladder_n50 ladder_n51 ladder_n52 ladder_n69 ladder_n70
+ ladder_n71 ladder_n72 ladder_n73 ladder_n74 ladder_n75 ladder_n76 ladder_n77 ladder_n78 ladder_n79
+ ladder_n80 ladder_n81 ladder_n82 dewtrip_ladder
xdut_wells top top 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ ladder_n1 ladder_n2 ladder_n3 ladder_n4 ladder_n5 ladder_n6 ladder_n7 ladder_n8 ladder_n9
+ ladder_n10 ladder_n11 ladder_n12 ladder_n13 ladder_n14 ladder_n15 ladder_n16 ladder_n17 ladder_n18
+ ladder_n19 ladder_n20 ladder_n21 ladder_n22 ladder_n23 ladder_n24 ladder_n25 ladder_n26 ladder_n27
+ ladder_n28 ladder_n29 ladder_n30 ladder_n31 ladder_n32 ladder_n33 ladder_n34 ladder_n35 ladder_n36
+ ladder_n37 ladder_n38 ladder_n39 ladder_n40 ladder_n41 ladder_n42 ladder_n43 ladder_n44 ladder_n45
+ ladder_n46 ladder_n47 ladder_n48 ladder_n49 ladder_n50 ladder_n51 ladder_n52 ladder_n69 ladder_n70
+ ladder_n71 ladder_n72 ladder_n73 ladder_n74 ladder_n75 ladder_n76 ladder_n77 ladder_n78 ladder_n79
+ ladder_n80 ladder_n81 ladder_n82 dewtrip_ladder_wells

* tap load as in the monitor: a follower gate each, the duplicator on its own held rail
* the monitor holds the columns' rail with three held-rail cells
xquietcolumns1 vdd 0 vcolumns dewtrip_quiet
xquietcolumns2 vdd 0 vcolumns dewtrip_quiet
xquietcolumns3 vdd 0 vcolumns dewtrip_quiet
rcopy drive copyinput 100k
xload vcolumns 0 copyinput tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefcopy vrefbuf
+ dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator
xload_wells vcolumns 0 copyinput tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefcopy vrefbuf
+ dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator_wells

.save v(top) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13)
+ v(tap14) v(tap15)
.control
tran 0.1u 100u
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran late$k find v(tap$k) at=100u
end

* dc levels from the operating point. the sign-off gmin of 1e-15 on every junction outweighs the
* units' fA at ss_cold and pulls the taps 40 mV below their ratio, so the operating point uses 1e-18
option gmin=1e-18
op
let step = (v(tap15) - v(tap0)) / 15
let units = nint(v(top) / step)
let first_tap = nint(v(tap0) / step)
let worst = 0
let ratio_worst = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let difference = abs(tran1.late$k - v(tap$k))
  if difference > worst
    let worst = difference
  end
  let departure = abs(v(tap$k) - v(top) * (first_tap + $k) / units)
  if departure > ratio_worst
    let ratio_worst = departure
  end
end

let top_v = v(top)
let start_error_mv = worst * 1e3
let ratio_error_mv = ratio_worst * 1e3
print top_v units first_tap ratio_error_mv start_error_mv
.endc
.end
