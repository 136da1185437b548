* detector_block: gfok on a 1 ms ramp from 0 V, at 1.8 V, and on a fall to 1.0 V at 0.1 V/us
.include ../spice/dewtrip_detector.spice

vsupply supply 0 pwl(0 0 1m 1.98 1.2m 1.98 1.3m 1.8 2.3m 1.8 2.308m 1.0 2.4m 1.0)
rsupply supply vdd 100
xdut vdd 0 gfok dewtrip_detector

* one nmos and one pmos gate of the output nand3, and wire
xloadn 0 gfok 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xloadp vdd gfok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire gfok 0 1f

.save v(vdd) v(gfok) i(vsupply)
.tran 0.2u 2.4m 0 0.2u
.control
run
let half = 0.5 * v(vdd)
meas tran threshold_v find v(vdd) when v(gfok)=half rise=1

* highest gfok on the ramp while vdd is more than 20 mV below the threshold
let below = v(vdd) lt (threshold_v - 0.02)
let ramp = time lt 1e-3
let early = v(gfok) * below * ramp
meas tran early_v max early
let early_mv = early_v * 1000
print early_mv

meas tran idd_a avg i(vsupply) from=2.2m to=2.3m
let idd_na = -idd_a * 1e9
print idd_na

meas tran t_cross when v(vdd)=1.3 fall=1 from=2.3m
let tenth = 0.1 * v(vdd)
meas tran t_low when v(gfok)=tenth fall=1 from=2.3m
let sag_delay_us = (t_low - t_cross) * 1e6
print sag_delay_us
.endc
.end
