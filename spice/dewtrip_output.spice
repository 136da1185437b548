* dewtrip_output: rstn = cmp and gfok and vrefok
.subckt dewtrip_output vdd vss cmp gfok vrefok rstn

* nand3, pmos at l=0.35 because minimum length leaks about 15 pA each at 1.8 V
xpc nand cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg nand gfok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpv nand vrefok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc nand cmp mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xng mid1 gfok mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnv mid2 vrefok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter
* nmos ten times the pmos in w/l so rstn stays low while vdd is low. the weak pmos also takes the
* 1 pF load only about 15 mV high in the 25 ns where gfok has risen and vrefok not yet fallen on the
* 10 us ramp at tt; at w=1 l=0.5 that pulse reached 163 mV
xpo rstn nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno rstn nand vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dewtrip_output
