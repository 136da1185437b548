* dewtrip_precharge: lifts vref and vsel above their working levels at power-up and while vdd is low,
* and holds rstn low through stop meanwhile
.subckt dewtrip_precharge vdd vss vquiet vcolumns gfok pbias start vref vrefbuf vsel stop

* vref then settles from above, where its diode pulls hard, because a copy of vref cannot tell a
* vref that still rises on pA from a settled one. the precharge runs while gfok is low or either
* timer has not yet run out. the leakage timer scales with the reference, so at ss and 0 c it
* lasts tens of ms

* timer, about 0.5 ms at tt, reset through the leaker's reverse conduction whenever vdd falls below it
xleak timer vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* bias timer
* after a fast ramp the bias leaves its start-up overdrive only some 20 us after vdd stops, and
* then settles for about 100 us. the comparator's tail follows it down and drags vsel through the
* input pair's gate-to-well charge, while the leakage timer lasts only a few us at ff_hot. this
* timer is held empty while the bias's start-up node is high and then fills on one bias unit. it
* runs out about 20 us after the start-up at ff_hot, and on a 1 ms ramp well before gfok rises
xsettle settle pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsettle settle vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclear settle start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stop = gfok and both timers, long devices because the timers cross mid-rail slowly
xnandp1 run gfok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandp2 run timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandp3 run settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn1 run gfok mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn2 mid1 timer mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn3 mid2 settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp stop run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn stop run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vref is lifted from its rail by a narrow, long lvt device, which conducts from a rail of 0.7 V at
* ss and 0 c and leaks only fa once stop is at vdd. l = 8 limits what the diodes draw meanwhile
xref vref stop vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vsel is tied to vrefbuf, which lies above every tap, so the selected column's output comes down
* to its level, where its followers pull hard, instead of rising on its sources' leakage
xbus vsel stop vrefbuf vcolumns sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dewtrip_precharge
