* dewtrip: brown-out and power-on reset monitor, top level
.subckt dewtrip vdd vss code0 code1 code2 code3 rstn

* reference side, on held rails so that supply steps do not reach vref or the taps
* the duplicator's nA would droop the reference's rail, so it has a rail of its own, held by three
* cells. the decoder draws through-current while vdd passes mid-rail, so it has a third
xquiet vdd vss vquiet dewtrip_quiet
xquietcolumns1 vdd vss vcolumns dewtrip_quiet
xquietcolumns2 vdd vss vcolumns dewtrip_quiet
xquietcolumns3 vdd vss vcolumns dewtrip_quiet
xquietlogic vdd vss vlogic dewtrip_quiet
xreference vquiet vss vref dewtrip_reference
xreference_wells vquiet vss vref dewtrip_reference_wells
* the ladder hangs from vrefbuf, the copy that drives its capacitor pairs, so that its dc and its
* capacitive ratios agree and no column offset is left for the slow ladder to pull out
xladder vrefbuf vrefbuf vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ ladder_n1 ladder_n2 ladder_n3 ladder_n4 ladder_n5 ladder_n6 ladder_n7 ladder_n8 ladder_n9
+ ladder_n10 ladder_n11 ladder_n12 ladder_n13 ladder_n14 ladder_n15 ladder_n16 ladder_n17 ladder_n18
+ ladder_n19 ladder_n20 ladder_n21 ladder_n22 ladder_n23 ladder_n24 ladder_n25 ladder_n26 ladder_n27
+ ladder_n28 ladder_n29 ladder_n30 ladder_n31 ladder_n32 ladder_n33 ladder_n34 ladder_n35 ladder_n36
+ ladder_n37 ladder_n38 ladder_n39 ladder_n40 ladder_n41 ladder_n42 ladder_n43 ladder_n44 ladder_n45
+ ladder_n46 ladder_n47 ladder_n48 ladder_n49 ladder_n50 ladder_n51 ladder_n52 ladder_n69 ladder_n70
+ ladder_n71 ladder_n72 ladder_n73 ladder_n74 ladder_n75 ladder_n76 ladder_n77 ladder_n78 ladder_n79
+ ladder_n80 ladder_n81 ladder_n82 dewtrip_ladder
xladder_wells vrefbuf vrefbuf vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ ladder_n1 ladder_n2 ladder_n3 ladder_n4 ladder_n5 ladder_n6 ladder_n7 ladder_n8 ladder_n9
+ ladder_n10 ladder_n11 ladder_n12 ladder_n13 ladder_n14 ladder_n15 ladder_n16 ladder_n17 ladder_n18
+ ladder_n19 ladder_n20 ladder_n21 ladder_n22 ladder_n23 ladder_n24 ladder_n25 ladder_n26 ladder_n27
+ ladder_n28 ladder_n29 ladder_n30 ladder_n31 ladder_n32 ladder_n33 ladder_n34 ladder_n35 ladder_n36
+ ladder_n37 ladder_n38 ladder_n39 ladder_n40 ladder_n41 ladder_n42 ladder_n43 ladder_n44 ladder_n45
+ ladder_n46 ladder_n47 ladder_n48 ladder_n49 ladder_n50 ladder_n51 ladder_n52 ladder_n69 ladder_n70
+ ladder_n71 ladder_n72 ladder_n73 ladder_n74 ladder_n75 ladder_n76 ladder_n77 ladder_n78 ladder_n79
+ ladder_n80 ladder_n81 ladder_n82 dewtrip_ladder_wells
xduplicator vcolumns vss vref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefcopy vrefbuf
+ dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator
xduplicator_wells vcolumns vss vref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefcopy vrefbuf
+ dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator_wells

* vsel carries the selected column's output through its switch; stop holds rstn low while the
* precharge runs
xprecharge vdd vss vquiet vcolumns gfok pbias start vref vrefbuf vsel stop dewtrip_precharge

* tap selection on the held rail, so that the on switch's gate does not follow a supply step
xdecoder vlogic vdd vss code0 code1 code2 code3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel0b sel1b sel2b sel3b sel4b sel5b sel6b sel7b sel8b sel9b sel10b sel11b sel12b sel13b sel14b sel15b dewtrip_decoder
xselector vlogic vss dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel0b sel1b sel2b sel3b sel4b sel5b sel6b sel7b sel8b sel9b sel10b sel11b sel12b sel13b sel14b sel15b vsel dewtrip_selector

* supply side
xdivider vdd vss vdiv dewtrip_divider
xbias vdd vss nbias pbias start dewtrip_bias
xcomparator vdd vss vdiv vsel nbias pbias cmp dewtrip_comparator
xdetector vdd vss gfok dewtrip_detector

* settled flag: a slow copy of vref must pass a copy set just below vref, and a dropout empties the slow copy
xreplica vcolumns vss vdd vref slow low dewtrip_replica
xsettled vdd vss slow low nbias pbias vrefok dewtrip_comparator

xoutput vdd vss cmp gfok vrefok stop rstn dewtrip_output

* estimated wire loads between blocks
cw_vdiv vdiv vss 2f
cw_vsel vsel vss 3f
cw_slow slow vss 2f
cw_low low vss 2f
cw_cmp cmp vss 1f
cw_stop stop vss 1f
cw_gfok gfok vss 1f
cw_vrefok vrefok vss 1f
cw_rstn rstn vss 2f
.ends dewtrip
