* comparator_block: comparator on its own bias generator, delays and offset
.include ../spice/dewtrip_bias.spice
.include ../spice/dewtrip_comparator.spice

.param common=0.324

vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply vdd 100
xbias vdd 0 nbias pbias start dewtrip_bias
vmeter vdd vdd_comparator 0
xdut vdd_comparator 0 inp inn nbias pbias cmp dewtrip_comparator

* inputs through 1 MOhm, with the divider's and the selector's load
* 2 ms: ramp up through inn at 0.4 mV/us, 2.2 ms: step 24 mV below, 2.5 ms: ramp at 10 mV/ms
vinn inn_source 0 {common}
rinn inn_source inn 1meg
cinn inn 0 100f
vinp inp_source 0 pwl(0 {common-0.05} 2m {common-0.02} 2.1m {common+0.02} 2.2m {common+0.02}
+ 2.2001m {common-0.024} 2.5m {common-0.01} 4.5m {common+0.01})
rinp inp_source inp 1meg
cinp inp 0 5f
cload cmp 0 2f

.save v(vdd) v(inp) v(inn) v(inp_source) v(inn_source) v(cmp) i(vmeter)
.tran 0.2u 4.5m 0 2u
.control
run
let half = v(vdd) / 2
let difference = v(inp_source) - v(inn_source)
meas tran cross_time when difference=0 rise=1 from=2m
meas tran rise_time when v(cmp)=half rise=1 from=2m
meas tran fall_time when v(cmp)=half fall=1 from=2.2m
meas tran slow_time when v(cmp)=half rise=1 from=2.5m
meas tran slow_offset find difference at=slow_time
meas tran early_cmp max v(cmp) from=0 to=2m
meas tran low_avg avg i(vmeter) from=1.8m to=2m
meas tran high_avg avg i(vmeter) from=2.15m to=2.2m
let rise_delay_us = (rise_time - cross_time) * 1e6
let fall_delay_us = (fall_time - 2.2001m) * 1e6
let offset_mv = slow_offset * 1e3
let early_cmp_mv = early_cmp * 1e3
let low_na = low_avg * 1e9
let high_na = high_avg * 1e9
print rise_delay_us fall_delay_us offset_mv early_cmp_mv low_na high_na
.endc
.end
