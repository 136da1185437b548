* dewtrip_bias: resistorless nanoamp current reference
.subckt dewtrip_bias vdd vss nbias pbias

* ptat pair in weak inversion, 8:1, sets v(vdd) - v(x) to ut ln 8
xp3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4a nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4b nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4c nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4d nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4e nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4f nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4g nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4h nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* self-cascode pair in moderate inversion, sets the current
* bottom 90 um and top 60 um long, 2:3 in w/l, for 0.5 nA a branch
xp1a b1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b b2 gate b1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c b3 gate b2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1d b4 gate b3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1e b5 gate b4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1f x gate b5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2a t1 gate x vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b t2 gate t1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2c t3 gate t2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2d gate gate t3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos mirror
xn4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 gate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
xcs vdd start sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xn5 start nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn6 pbias start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn7 gate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dewtrip_bias
