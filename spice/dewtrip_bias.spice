* dewtrip_bias: resistorless nanoamp current reference
.subckt dewtrip_bias vdd vss nbias pbias start

* ptat pair, 1:8, sets v(vdd) - v(x) near n ut ln 8
xp3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4a nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4b nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4c nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4d nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4e nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4f nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4g nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4h nbias pbias x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* self-cascode in moderate inversion sets the current
* the bottom part (72 um) runs in triode and carries two branches, the top part (48 um) one
xp1a b1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b b2 gate b1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c b3 gate b2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1d b4 gate b3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1e b5 gate b4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1f x gate b5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2a t1 gate x vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b t2 gate t1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2c t3 gate t2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2d gate gate t3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos mirror
xn4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 gate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* the capacitor lifts start on any ramp from 0 V, and the zero-vgs leaker (a few pA) lifts
* it on slower ones, far below what xn5 sinks once the loop runs. start is a port because the
* precharge holds its bias timer empty while the start-up runs
xcs vdd start sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xp5 start vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 pbias start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn7 gate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dewtrip_bias
