* dewtrip_divider: vdiv = vdd / 5
.subckt dewtrip_divider vdd vss vdiv

* five equal lvt diodes, each in its own n-well with body at source
* wl 20 um2 for about 2.4 mv of vt sigma a diode, w/l of 0.05 for about 0.5 na at 1.8 v tt, where
* each diode sees 0.36 v
xd1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 n2 n2 n1 n1 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 n3 n3 n2 n2 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 vdiv vdiv n3 n3 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 vss vss vdiv vdiv sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n-well of each diode on its upper node
xw1 vss n1 sky130_fd_pr__model__parasitic__diode_ps2nw area=66 perim=50
xw2 vss n2 sky130_fd_pr__model__parasitic__diode_ps2nw area=66 perim=50
xw3 vss n3 sky130_fd_pr__model__parasitic__diode_ps2nw area=66 perim=50
xw4 vss vdiv sky130_fd_pr__model__parasitic__diode_ps2nw area=66 perim=50

* capacitive divider in parallel, one unit on top and four below, so vdiv follows the supply where the
* diodes carry only pA. about 2 pF, because the comparator pair pulls about 17 fC into vdiv through
* its gate to n-well capacitance when it biases up, which the diodes remove only over milliseconds at ss and 0 C
xctop vdd vdiv sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcbot1 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcbot2 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcbot3 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcbot4 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends dewtrip_divider
