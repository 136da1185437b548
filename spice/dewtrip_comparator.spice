* dewtrip_comparator: two-stage nanoamp comparator, cmp high when inp > inn
.subckt dewtrip_comparator vdd vss inp inn nbias pbias cmp

* tail, two bias units
xp1a tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1b tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, n-well at the common source
* wl 20 um2 each for 3.5 mv sigma across the pair
xp2 mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 first inn tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
xn1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 first mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, same w/l and current as a mirror half
xn3 second first vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 second pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter
xp5 cmp second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 cmp second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* holds cmp low while vdd is below the thresholds
xc1 cmp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends dewtrip_comparator
