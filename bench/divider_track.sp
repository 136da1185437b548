* divider_track: vdiv against vdd / 5 on the 1 ms ramp, a fast fall and a hold
.include ../spice/dewtrip_divider.spice
.include ../spice/dewtrip_bias.spice
.include ../spice/dewtrip_comparator.spice

* 0 to 1.98 V in 1 ms, fall at 0.1 V/us to 1.5 V at 4 ms, back to the nominal supply at 5 ms
vsupply supply 0 pwl(0 0 1m 1.98 4m 1.98 4.0048m 1.5 5m 1.5 5.1m {vdd} 12m {vdd})
rsupply supply vdd 100
xdut vdd 0 vdiv dewtrip_divider

* load: the trip comparator with its bias and the estimated wire
xbias vdd 0 nbias pbias start dewtrip_bias
xcomparator vdd 0 vdiv inn nbias pbias cmp dewtrip_comparator
vinn inn_source 0 0.27
rinn inn_source inn 1meg
cinn inn 0 100f
cwire vdiv 0 2f

.save v(vdd) v(vdiv)
.tran 0.2u 12m 0 2u
.control
run
let error_mv = (v(vdiv) - v(vdd) / 5) * 1e3
meas tran rise_cross when v(vdd)=1.62 rise=1
meas tran fall_cross when v(vdd)=1.5 fall=1
meas tran rise_error find error_mv at=$&rise_cross
meas tran fall_error find error_mv at=$&fall_cross
meas tran vdiv_end find v(vdiv) at=12m
meas tran vdd_end find v(vdd) at=12m
let rise_error_mv = rise_error
let fall_error_mv = fall_error
let ratio = vdiv_end / vdd_end
print rise_error_mv fall_error_mv ratio
.endc
.end
