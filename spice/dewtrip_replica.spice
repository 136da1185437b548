* dewtrip_replica: two copies of vref for the settled flag, one slow and one set low
.subckt dewtrip_replica vdd vss vref slow low

* one duplicator finger pair on more load than a finger of a tap column, so this copy rises
* more slowly than vrefbuf and every dup output, and passes the low copy only after they have settled
xsourceslow slow vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowslow vss vref slow slow sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwellslow vss slow sky130_fd_pr__model__parasitic__diode_ps2nw area=48.0 perim=28.0
xloadslow slow vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* two followers against one source set this copy n ut ln 2 below vref, about 24 mV at 27 c,
* which is four sigma of the two columns' and the comparator's mismatch. it has twice the fingers
* of a tap column, so it comes up from below faster than any dup output
xsourcelow1 low vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsourcelow2 low vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow1 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow2 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow3 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow4 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwelllow vss low sky130_fd_pr__model__parasitic__diode_ps2nw area=96.0 perim=44.0
.ends dewtrip_replica
