* dewtrip_quiet: held supply for the reference side, charged from vdd and held through a fall
.subckt dewtrip_quiet vdd vss vquiet

* charges the rail on every rise and turns off on a fall. its n-well sits on the rail, so a dropout
* of vdd reverse-biases the junction at vdd instead of draining the rail through it
xcharge vquiet vquiet vdd vquiet sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor, 1.6 pF, so that 1 nA of load droops the rail by 35 mV in 55 us
xhold1 vquiet vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xhold2 vquiet vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends dewtrip_quiet
