* dewtrip_quiet: held supply for the reference side, one diode below vdd
.subckt dewtrip_quiet vdd vss vquiet

* charges the rail on every rise and turns off on a fall, so the rail holds through a supply step
xcharge vquiet vquiet vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor, sized so that 3 nA of load droops the rail by 150 mV in 50 us
xhold vquiet vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends dewtrip_quiet
