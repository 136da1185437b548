* dewtrip_output: rstn = cmp and gfok and vrefok and stop
.subckt dewtrip_output vdd vss cmp gfok vrefok stop rstn

* nand4, pmos at l=0.35 because minimum length leaks about 15 pA each at 1.8 V. stop holds rstn low
* while the precharge runs, whatever the rail's rise does to the settled flag's two copies meanwhile
xpc nand cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg nand gfok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpv nand vrefok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps nand stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc nand cmp mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xng mid1 gfok mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnv mid2 vrefok mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns mid3 stop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter
* nmos ten times the pmos in w/l so rstn stays low while vdd is low
xpo rstn nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno rstn nand vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dropout clamp
* peak keeps the last supply level on a mim. once vdd falls a pmos threshold below it, clamp rises
* towards peak and pulls rstn low, because on a fast collapse the logic above loses its drive first
* and leaves rstn stranded near 0.5 V. xpeak is long to leak little back into vdd at ff_hot, the
* 0.2 pF mim loses about 70 fC to the fight on a fall, and xclampn is weak so that xclampp wins
* with vdd at 0.5 V
xpeak peak peak vdd peak sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwpeak vss peak sky130_fd_pr__model__parasitic__diode_ps2nw area=20 perim=18
xcpeak peak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclampp clamp vdd peak peak sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampn clamp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp rstn clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dewtrip_output
