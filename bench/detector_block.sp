* detector_block: gfok on a 1 ms ramp from 0 V and on a fall to 1.0 V at 0.1 V/us
.include ../spice/dewtrip_detector.spice

vsupply supply 0 pwl(0 0 1m 1.98 1.2m 1.98 1.2098m 1.0 1.4m 1.0)
rsupply supply vdd 100
xdut vdd 0 gfok dewtrip_detector
cload gfok 0 5f

.save v(vdd) v(gfok)
.tran 0.2u 1.4m 0 0.2u
.control
run
let half = 0.5 * v(vdd)
meas tran threshold_v find v(vdd) when v(gfok)=half rise=last from=0 to=1.1m

* highest gfok on the ramp while vdd is more than 20 mV below the threshold
let below = v(vdd) lt (threshold_v - 0.02)
let ramp = time lt 1e-3
let early = v(gfok) * below * ramp
meas tran early_v max early
let early_mv = early_v * 1000
print early_mv

meas tran t_cross when v(vdd)=1.3 fall=1
let tenth = 0.1 * v(vdd)
meas tran t_low when v(gfok)=tenth fall=1 from=1.2m
let sag_delay_us = (t_low - t_cross) * 1e6
print sag_delay_us
.endc
.end
