* dewtrip_detector: glitch-free supply detector, gfok rises near 1.1 V on a 1 ms ramp
.subckt dewtrip_detector vdd vss gfok

* core after eq. 1 of "248pW, 0.11mV/C Glitch-Free Programmable Voltage Detector With Multiple
* Voltage Duplicator for Energy Harvesting" (section ii.a, fig. 4): a pfet_01v8_hvt pull-up with its
* gate on vss over a zero-vgs pfet_01v8_lvt pull-down, so sense stays low from vdd = 0 upwards.
* the hvt diode above the stack adds its own drop to reach about 1.1 V. short hvt devices follow the
* lvt corner shift, which holds the trip within about 80 mV over the corners
xshift shift shift vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop sense vss shift vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbottom foot sense sense sense sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xkeep vss sense sense sense sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwsense vss sense sky130_fd_pr__model__parasitic__diode_ps2nw area=6 perim=10

* latch
* once sense passes the first inverter, xbottom is cut off and only xkeep pulls, to keep the nA of
* the short lvt pull-down out of the supply current. xkeep sets the falling threshold
xlatch foot senseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sag path
* hold keeps the last supply peak. once vdd falls about 0.6 V below it, xfall turns on and the
* mirror pulls sense low, which sets the latch back. it needs neither bias nor leakage
xcharge hold hold vdd hold sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall kick vdd hold hold sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwhold vss hold sky130_fd_pr__model__parasitic__diode_ps2nw area=12 perim=14
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xkick kick kick vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpull sense kick vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output buffer
* sense sits one hvt drop below vdd when high, so the first pmos is hvt to stay off there. its lvt
* nmos lowers the trip, so sense needs to rise less on a fast ramp. senseb rides on vdd and gfok on
* vss through mim capacitors while the buffer is too weak to drive them
xbuf1p senseb sense vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1n senseb sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2p gfok senseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2n gfok senseb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfollow vdd senseb sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcgfok gfok vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends dewtrip_detector
