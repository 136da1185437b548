* duplicator_column: copy offset of a column under the selector's load, and the duplicator's current
.include ../spice/dewtrip_duplicator.spice
.include ../spice/dewtrip_duplicator_wells.spice

* up to the high supply, then down, so the followers settle each step quickly
* the holds are long because an output settles with C n Vt / I, about 5 ms at ss_cold
vsupply supply 0 pwl(0 0 1m {1.1*vdd} 60m {1.1*vdd} 60.1m {vdd} 100m {vdd} 100.1m {0.9*vdd} 140m {0.9*vdd})
rsupply supply vdd 100

* every column copies the same tap voltage
vtap tap 0 0.324
xdut vdd 0 tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ vrefcopy vrefbuf dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator
xdut_wells vdd 0 tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ vrefcopy vrefbuf dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9 dup10 dup11 dup12 dup13 dup14 dup15 dewtrip_duplicator_wells

* selector load on dup0: its switch on, fifteen off switches on the bus
xon dup0 vdd bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1 dup1 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 dup2 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3 dup3 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff4 dup4 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff5 dup5 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff6 dup6 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff7 dup7 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff8 dup8 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff9 dup9 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff10 dup10 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff11 dup11 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff12 dup12 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff13 dup13 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff14 dup14 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff15 dup15 0 bus 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cbus bus 0 100f

.save v(vdd) v(tap) v(dup0) v(bus) i(vsupply)
.tran 10u 140m 0 50u
.control
run
meas tran high_v avg v(dup0) from=59m to=60m
meas tran low_v avg v(dup0) from=139m to=140m
meas tran supply_a avg i(vsupply) from=99m to=100m
let offset_high_mv = (high_v - 0.324) * 1000
let offset_low_mv = (low_v - 0.324) * 1000
let duplicator_na = -supply_a * 1e9
print offset_low_mv offset_high_mv duplicator_na
.endc
.end
