* dewtrip_replica: two copies of vref for the settled flag, one slow and one set low
.subckt dewtrip_replica vdd vss vmain vref slow low

* both copies follow vref, which the precharge brings down from above, and rise from 0 v after
* every power-up on tap-column units. equal mim capacitors keep the settled comparator's input
* charge and the rail's coupling alike on both; the low copy has twice the source current, so the
* slow copy passes it only after vrefbuf and the columns have risen

* slow copy, one unit over two followers
xupperslow midslow vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlowerslow slow vdd midslow vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfollowslow1 vss vref slow slow sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowslow2 vss vref slow slow sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwellslow vss slow sky130_fd_pr__model__parasitic__diode_ps2nw area=55.0 perim=32.0
xloadslow slow vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* low copy, eight followers against two units set it n ut ln 2 below the slow copy's settled level,
* about 24 mV at 27 c
xupperlow1 midlow vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xupperlow2 midlow vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlowerlow1 low vdd midlow vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlowerlow2 low vdd midlow vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfollowlow1 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow2 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow3 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow4 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow5 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow6 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow7 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowlow8 vss vref low low sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwelllow vss low sky130_fd_pr__model__parasitic__diode_ps2nw area=178.0 perim=64.0
xloadlow low vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* dropout reset
* the held rail outlives a dropout of the main supply, so the slow copy would keep vrefok high while
* the bus and the code pins are disturbed. an inverter on the held rail senses vmain and empties the
* slow copy while vmain lies below about the rail less a pmos threshold
xsensep drop vmain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsensen drop vmain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xempty slow drop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dewtrip_replica
