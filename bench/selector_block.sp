* selector_block: tap selection from duplicator-like columns through the decoder and selector
.include ../spice/dewtrip_quiet.spice
.include ../spice/dewtrip_decoder.spice
.include ../spice/dewtrip_selector.spice
.include ../spice/dewtrip_divider.spice
.include ../spice/dewtrip_bias.spice
.include ../spice/dewtrip_comparator.spice

* 1 ms ramp, hold, 0.3 V fall, dropout to 0 V, sag to 0.5 V
* the holds are long because at ss_cold a column lifts the bus and the comparator's gate on about 0.5 pA
vsupply supply 0 pwl(0 0 1m {vdd} 300m {vdd} 300.003m {vdd-0.3} 300.1m {vdd-0.3} 300.103m {vdd}
+ 310m {vdd} 310.018m 0 310.218m 0 311.218m {vdd}
+ 320m {vdd} 320.013m 0.5 320.213m 0.5 320.933m {vdd} 330m {vdd})
rsupply supply vdd 100

* rails as in the monitor
xquiet vdd 0 vquiet dewtrip_quiet
* the monitor holds the columns' rail with three held-rail cells
xquietcolumns1 vdd 0 vcolumns dewtrip_quiet
xquietcolumns2 vdd 0 vcolumns dewtrip_quiet
xquietcolumns3 vdd 0 vcolumns dewtrip_quiet

* code 3 until 150 ms, then code 12
bdrive0 drive0 0 v = v(vdd) * (1 - min(max((time - 150m) / 1u, 0), 1))
bdrive2 drive2 0 v = v(vdd) * min(max((time - 150m) / 1u, 0), 1)
rcode0 drive0 code0 10k
rcode1 drive0 code1 10k
rcode2 drive2 code2 10k
rcode3 drive2 code3 10k

* columns as in the duplicator, taps 23 mV apart from 0.36 V
vtap0 source0 0 0.360
rtap0 source0 tap0 100k
xsa0 dup0 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb0 dup0 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf0 0 tap0 dup0 dup0 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw0 0 dup0 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap1 source1 0 0.383
rtap1 source1 tap1 100k
xsa1 dup1 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb1 dup1 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf1 0 tap1 dup1 dup1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw1 0 dup1 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap2 source2 0 0.406
rtap2 source2 tap2 100k
xsa2 dup2 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb2 dup2 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2 0 tap2 dup2 dup2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw2 0 dup2 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap3 source3 0 0.429
rtap3 source3 tap3 100k
xsa3 dup3 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb3 dup3 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf3 0 tap3 dup3 dup3 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw3 0 dup3 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap4 source4 0 0.452
rtap4 source4 tap4 100k
xsa4 dup4 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb4 dup4 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf4 0 tap4 dup4 dup4 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw4 0 dup4 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap5 source5 0 0.475
rtap5 source5 tap5 100k
xsa5 dup5 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb5 dup5 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf5 0 tap5 dup5 dup5 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw5 0 dup5 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap6 source6 0 0.498
rtap6 source6 tap6 100k
xsa6 dup6 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb6 dup6 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf6 0 tap6 dup6 dup6 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw6 0 dup6 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap7 source7 0 0.521
rtap7 source7 tap7 100k
xsa7 dup7 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb7 dup7 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf7 0 tap7 dup7 dup7 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw7 0 dup7 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap8 source8 0 0.544
rtap8 source8 tap8 100k
xsa8 dup8 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb8 dup8 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf8 0 tap8 dup8 dup8 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw8 0 dup8 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap9 source9 0 0.567
rtap9 source9 tap9 100k
xsa9 dup9 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb9 dup9 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf9 0 tap9 dup9 dup9 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw9 0 dup9 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap10 source10 0 0.590
rtap10 source10 tap10 100k
xsa10 dup10 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb10 dup10 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf10 0 tap10 dup10 dup10 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw10 0 dup10 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap11 source11 0 0.613
rtap11 source11 tap11 100k
xsa11 dup11 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb11 dup11 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf11 0 tap11 dup11 dup11 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw11 0 dup11 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap12 source12 0 0.636
rtap12 source12 tap12 100k
xsa12 dup12 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb12 dup12 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf12 0 tap12 dup12 dup12 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw12 0 dup12 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap13 source13 0 0.659
rtap13 source13 tap13 100k
xsa13 dup13 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb13 dup13 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf13 0 tap13 dup13 dup13 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw13 0 dup13 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap14 source14 0 0.682
rtap14 source14 tap14 100k
xsa14 dup14 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb14 dup14 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf14 0 tap14 dup14 dup14 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw14 0 dup14 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0
vtap15 source15 0 0.705
rtap15 source15 tap15 100k
xsa15 dup15 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsb15 dup15 vcolumns vcolumns vcolumns sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf15 0 tap15 dup15 dup15 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw15 0 dup15 sky130_fd_pr__model__parasitic__diode_ps2nw area=30.0 perim=22.0

xdecoder vquiet vdd 0 code0 code1 code2 code3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel0b sel1b sel2b sel3b sel4b sel5b sel6b sel7b sel8b sel9b sel10b sel11b sel12b sel13b sel14b sel15b dewtrip_decoder
xselector vquiet 0 dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel0b sel1b sel2b sel3b sel4b sel5b sel6b sel7b sel8b sel9b sel10b sel11b sel12b sel13b sel14b sel15b vsel dewtrip_selector

* next stage, the comparator against the divider
xdivider vdd 0 vdiv dewtrip_divider
xbias vdd 0 nbias pbias start dewtrip_bias
xcomparator vdd 0 vdiv vsel nbias pbias cmp dewtrip_comparator
cw_vsel vsel 0 3f
cw_vdiv vdiv 0 2f

.save v(vdd) v(vquiet) v(vsel) v(dup0) v(sel0) v(sel0b) v(dup1) v(sel1) v(sel1b) v(dup2) v(sel2) v(sel2b) v(dup3) v(sel3) v(sel3b) v(dup4) v(sel4) v(sel4b) v(dup5) v(sel5) v(sel5b) v(dup6) v(sel6) v(sel6b) v(dup7) v(sel7) v(sel7b) v(dup8) v(sel8) v(sel8b) v(dup9) v(sel9) v(sel9b) v(dup10) v(sel10) v(sel10b) v(dup11) v(sel11) v(sel11b) v(dup12) v(sel12) v(sel12b) v(dup13) v(sel13) v(sel13b) v(dup14) v(sel14) v(sel14b) v(dup15) v(sel15) v(sel15b)
.tran 1u 330m 0 20u
.control
run

* offset against the selected column
meas tran low_vsel find v(vsel) at=149.9m
meas tran low_dup find v(dup3) at=149.9m
meas tran high_vsel find v(vsel) at=299.9m
meas tran high_dup find v(dup12) at=299.9m
let offset_low_mv = (low_vsel - low_dup) * 1000
let offset_high_mv = (high_vsel - high_dup) * 1000
print offset_low_mv offset_high_mv

* settling after the code change, to 1 mV of the value at 299.9 ms
let distance = abs(v(vsel) - high_vsel)
meas tran settled_at when distance=1m cross=last from=150m to=299.9m
let settle_ms = (settled_at - 150m) * 1000
print settle_ms

* 0.3 V fall at 0.1 V/us
meas tran fall_before find v(vsel) at=299.999m
meas tran fall_after find v(vsel) at=300.003m
let fall_pct = abs(fall_after - fall_before) / 0.3 * 100
print fall_pct

* off switches while vdd is low, the largest gate drive of a deselected nmos and pmos
* the selected pair is judged while vdd is below 0.45 of vquiet, where enable must be low
let low = v(vdd) lt 1.0
let gone = v(vdd) lt (0.45 * v(vquiet))
let nmos_drive = -10 + 0 * v(vdd)
let pmos_drive = -10 + 0 * v(vdd)
let gate = v(sel0) - (v(dup0) + v(vsel) - abs(v(dup0) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup0) + v(vsel) + abs(v(dup0) - v(vsel))) / 2 - v(sel0b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel1) - (v(dup1) + v(vsel) - abs(v(dup1) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup1) + v(vsel) + abs(v(dup1) - v(vsel))) / 2 - v(sel1b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel2) - (v(dup2) + v(vsel) - abs(v(dup2) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup2) + v(vsel) + abs(v(dup2) - v(vsel))) / 2 - v(sel2b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel3) - (v(dup3) + v(vsel) - abs(v(dup3) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup3) + v(vsel) + abs(v(dup3) - v(vsel))) / 2 - v(sel3b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel4) - (v(dup4) + v(vsel) - abs(v(dup4) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup4) + v(vsel) + abs(v(dup4) - v(vsel))) / 2 - v(sel4b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel5) - (v(dup5) + v(vsel) - abs(v(dup5) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup5) + v(vsel) + abs(v(dup5) - v(vsel))) / 2 - v(sel5b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel6) - (v(dup6) + v(vsel) - abs(v(dup6) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup6) + v(vsel) + abs(v(dup6) - v(vsel))) / 2 - v(sel6b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel7) - (v(dup7) + v(vsel) - abs(v(dup7) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup7) + v(vsel) + abs(v(dup7) - v(vsel))) / 2 - v(sel7b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel8) - (v(dup8) + v(vsel) - abs(v(dup8) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup8) + v(vsel) + abs(v(dup8) - v(vsel))) / 2 - v(sel8b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel9) - (v(dup9) + v(vsel) - abs(v(dup9) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup9) + v(vsel) + abs(v(dup9) - v(vsel))) / 2 - v(sel9b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel10) - (v(dup10) + v(vsel) - abs(v(dup10) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup10) + v(vsel) + abs(v(dup10) - v(vsel))) / 2 - v(sel10b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel11) - (v(dup11) + v(vsel) - abs(v(dup11) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup11) + v(vsel) + abs(v(dup11) - v(vsel))) / 2 - v(sel11b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel13) - (v(dup13) + v(vsel) - abs(v(dup13) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup13) + v(vsel) + abs(v(dup13) - v(vsel))) / 2 - v(sel13b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel14) - (v(dup14) + v(vsel) - abs(v(dup14) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup14) + v(vsel) + abs(v(dup14) - v(vsel))) / 2 - v(sel14b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let gate = v(sel15) - (v(dup15) + v(vsel) - abs(v(dup15) - v(vsel))) / 2
let nmos_drive = (nmos_drive + gate + abs(nmos_drive - gate)) / 2
let gate = (v(dup15) + v(vsel) + abs(v(dup15) - v(vsel))) / 2 - v(sel15b)
let pmos_drive = (pmos_drive + gate + abs(pmos_drive - gate)) / 2
let nmos_on = v(sel12) - (v(dup12) + v(vsel) - abs(v(dup12) - v(vsel))) / 2
let pmos_on = (v(dup12) + v(vsel) + abs(v(dup12) - v(vsel))) / 2 - v(sel12b)
let on_drive = (nmos_on + pmos_on + abs(nmos_on - pmos_on)) / 2
let nmos_low = nmos_drive * low - 10 * (1 - low)
let pmos_low = pmos_drive * low - 10 * (1 - low)
let on_low = on_drive * gone - 10 * (1 - gone)

* dropout to 0 V for 200 us, then the 1 ms ramp
meas tran dropout_before find v(vsel) at=309.999m
meas tran dropout_max max v(vsel) from=310m to=313m
meas tran dropout_min min v(vsel) from=310m to=313m
let dropout_up = dropout_max - dropout_before
let dropout_down = dropout_before - dropout_min
let dropout_move_mv = 500 * (dropout_up + dropout_down + abs(dropout_up - dropout_down))
meas tran dropout_nmos max nmos_low from=310m to=313m
meas tran dropout_pmos max pmos_low from=310m to=313m
meas tran dropout_on max on_low from=310m to=313m
meas tran dropout_quiet min v(vquiet) from=310m to=313m
let dropout_nmos_mv = dropout_nmos * 1000
let dropout_pmos_mv = dropout_pmos * 1000
let dropout_on_mv = dropout_on * 1000
print dropout_move_mv dropout_nmos_mv dropout_pmos_mv dropout_on_mv dropout_quiet

* sag to 0.5 V for 200 us, then back at the same rate
meas tran sag_before find v(vsel) at=319.999m
meas tran sag_max max v(vsel) from=320m to=323m
meas tran sag_min min v(vsel) from=320m to=323m
let sag_up = sag_max - sag_before
let sag_down = sag_before - sag_min
let sag_move_mv = 500 * (sag_up + sag_down + abs(sag_up - sag_down))
meas tran sag_nmos max nmos_low from=320m to=323m
meas tran sag_pmos max pmos_low from=320m to=323m
meas tran sag_on max on_low from=320m to=323m
meas tran sag_quiet min v(vquiet) from=320m to=323m
let sag_nmos_mv = sag_nmos * 1000
let sag_pmos_mv = sag_pmos * 1000
let sag_on_mv = sag_on * 1000
print sag_move_mv sag_nmos_mv sag_pmos_mv sag_on_mv sag_quiet
.endc
.end
