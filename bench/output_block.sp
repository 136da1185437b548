* output_block: rstn edges into 1 pF and rstn while vdd ramps with all inputs low
.include ../spice/dewtrip_output.spice

* 10 us ramp from 0 V, then hold at the nominal supply
vsupply supply 0 pwl(0 0 10u 1.98 20u 1.98 30u {vdd})
rsupply supply vdd 100

* inputs low through the ramp, cmp, vrefok and stop up at 50 us, gfok last at 100 us, vrefok down at 200 us
vcmp cmpsrc 0 pwl(0 0 50u 0 50.01u {vdd})
vgfok gfoksrc 0 pwl(0 0 100u 0 100.01u {vdd})
vvref vrefsrc 0 pwl(0 0 50u 0 50.01u {vdd} 200u {vdd} 200.01u 0)
vstop stopsrc 0 pwl(0 0 50u 0 50.01u {vdd})
rcmp cmpsrc cmp 10k
rgfok gfoksrc gfok 10k
rvref vrefsrc vrefok 10k
rstop stopsrc stop 10k
xdut vdd 0 cmp gfok vrefok stop rstn dewtrip_output
cload rstn 0 1p

.save v(vdd) v(rstn) v(gfok) v(vrefok)
.tran 10n 260u 0 10n
.control
run
meas tran low_start_v max v(rstn) from=0 to=40u
let low_start_mv = low_start_v * 1000
print low_start_mv
let hi = 0.9 * v(vdd)
let lo = 0.1 * v(vdd)
let half = 0.5 * v(vdd)
meas tran t_in find time when v(gfok)=half rise=1 from=60u
meas tran t_hi find time when v(rstn)=hi rise=1 from=60u
meas tran t_fall_in find time when v(vrefok)=half fall=1 from=150u
meas tran t_lo find time when v(rstn)=lo fall=1 from=150u
let rise_us = (t_hi - t_in) * 1e6
let fall_us = (t_lo - t_fall_in) * 1e6
print rise_us fall_us
.endc
.end
