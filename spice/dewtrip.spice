* dewtrip: brown-out and power-on reset monitor, top level
.subckt dewtrip vdd vss code0 code1 code2 code3 rstn

* reference side
xreference vdd vss vref vrefok dewtrip_reference
xladder vref vrefbuf vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 dewtrip_ladder
xduplicator vdd vss vref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefbuf
+ dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator

* tap selection
xdecoder vdd vss code0 code1 code2 code3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 dewtrip_decoder
xselector vdd vss dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vsel dewtrip_selector

* supply side
xdivider vdd vss vdiv dewtrip_divider
xbias vdd vss nbias pbias dewtrip_bias
xcomparator vdd vss vdiv vsel nbias pbias cmp dewtrip_comparator
xdetector vdd vss gfok dewtrip_detector
xoutput vdd vss cmp gfok vrefok rstn dewtrip_output

* estimated wire loads between blocks
cw_vdiv vdiv vss 2f
cw_vsel vsel vss 3f
cw_cmp cmp vss 1f
cw_gfok gfok vss 1f
cw_vrefok vrefok vss 1f
cw_rstn rstn vss 2f
.ends dewtrip
