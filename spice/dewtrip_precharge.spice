* dewtrip_precharge: lifts vref and vsel above their working levels at power-up and while vdd is low
.subckt dewtrip_precharge vdd vss vquiet vcolumns gfok vref vrefbuf vsel low

* vref then settles from above, where its diode pulls hard, because a copy of vref cannot tell a
* vref that still rises on pA from a settled one. the precharge runs while gfok is low or the timer
* has not yet run out, and the timer's leakage scales with the reference's, so at ss and 0 c it
* lasts tens of ms

* timer, about 0.5 ms at tt, reset through the leaker's reverse conduction whenever vdd falls below it
xleak timer vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* stop = gfok and timer, long devices because the timer crosses mid-rail slowly
xnandp1 run gfok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandp2 run timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn1 run gfok mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn2 mid timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp stop run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn stop run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vref is lifted from its rail by a narrow, long lvt device, which conducts from a rail of 0.7 V at
* ss and 0 c and leaks only fa once stop is at vdd. l = 8 limits what the diodes draw meanwhile
xref vref stop vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vsel is tied to vrefbuf, which lies above every tap, so the selected column's output comes down
* to its level, where its followers pull hard, instead of rising on its sources' leakage
xbus vsel stop vrefbuf vcolumns sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the settled flag's low copy is held at the rail meanwhile, so vrefok stays low however the rail's
* rise moves the two copies. on a 10 us ramp at tt it pushed the slow copy above the low one for
* 3 us while vsel still lay below vdiv
xlow low stop vcolumns vcolumns sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dewtrip_precharge
