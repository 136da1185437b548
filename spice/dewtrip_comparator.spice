* dewtrip_comparator: cmp high when inp > inn
.subckt dewtrip_comparator vdd vss inp inn nbias pbias cmp

* tail, two bias units
xp1a tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1b tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, n-well at the common source
* wl 20 um2 each for 3.5 mv sigma across the pair
xp2 mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 first inn tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
* xp6 charges the mirror while the bias kicks in at low vdd. There the pair is starved, and
* first would otherwise run ahead of the larger mirror node and lift cmp. xn2 is 6% narrower
* than xn1 to cancel the offset that the xp6 current (about 8% of a half-tail) would leave.
xn1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2 first mirror vss vss sky130_fd_pr__nfet_01v8 w=1.41 l=3 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
xp6 mirror pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, lvt and small so first has little to charge
xn3 second first vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 second pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter, trip held low by the lvt pull-down so cmp falls early on a sag
xp5 cmp second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 cmp second vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* holds cmp low while vdd ramps up from 0 V
xc1 cmp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dewtrip_comparator
