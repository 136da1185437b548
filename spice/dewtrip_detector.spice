* dewtrip_detector: glitch-free supply detector, gfok rises near 1.22 V on a 1 ms ramp
.subckt dewtrip_detector vdd vss gfok

* supply divider, ten pfet_01v8 diodes each in its own n-well with body at source
* the diodes carry only pA, so a mim divider of the same ratio sets the taps on any ramp or sag
xdiv10 t9 t9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv9 t8 t8 t9 t9 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv8 t7 t7 t8 t8 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv7 t6 t6 t7 t7 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv6 t5 t5 t6 t6 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv5 t4 t4 t5 t5 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv4 t3 t3 t4 t4 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv3 t2 t2 t3 t3 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv2 t1 t1 t2 t2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv1 vss vss t1 t1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdiv10 vdd t9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdiv9 t9 t8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdiv8 t8 t7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdiv7 t7 t6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdiv6 t6 t5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdiv5 t5 t4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdiv4 t4 t3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdiv3 t3 t2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdiv2 t2 t1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdiv1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ratio stage
* a pfet_01v8 at half of vdd against an lvt nmos at a tenth of vdd, both in weak inversion at the trip,
* which falls where 0.4 vdd makes up the difference of the two thresholds, after eq. 1 of "248pW,
* 0.11mV/C Glitch-Free Programmable Voltage Detector With Multiple Voltage Duplicator for Energy
* Harvesting" (section ii.a). below the trip the nmos wins from vdd = 0 upwards. pmos l sets the trip
xsense sense t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink sense t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sag path
* hold holds the last supply peak. once vdd falls about 0.6 V below it, the pmos with its gate on
* vdd turns on hard and a quarter-size mirror pulls sense down, because the ratio stage alone
* moves only pA at ss and 0 C
xcharge hold hold vdd hold sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xfall kick vdd hold hold sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick kick kick vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpull sense kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, last nmos in lvt so gfok stays low while vdd is below 0.3 V
xbuf1p senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1n senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2p gfok senseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2n gfok senseb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dewtrip_detector
