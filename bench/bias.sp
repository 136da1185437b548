* bias: start-up and settled current of the bias generator on a ramp from 0 V
.include ../spice/dewtrip_bias.spice

vsupply supply 0 pwl(0 0 {ramp_us*1e-6} {vdd} {ramp_us*1e-6+3e-3} {vdd})
rsupply supply vdd 100
xdut vdd 0 nbias pbias dewtrip_bias

* copy of the nmos line, drain held at 1 V
xcopy drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsense one drain 0
vone one 0 1

* pmos line loaded as in the comparator
xload pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload pload 0 0.5

.save v(vdd) i(vsense) i(vsupply) i(vload)
.tran 1u 3.5m 0 5u
.control
run
let copy_na = i(vsense) * 1e9
let tend = time[length(time) - 1]
let tfrom = tend - 0.5m
meas tran copy_avg avg copy_na from=$&tfrom to=$&tend
meas tran pmos_avg avg i(vload) from=$&tfrom to=$&tend
meas tran supply_avg avg i(vsupply) from=$&tfrom to=$&tend
let half = copy_avg / 2
meas tran vdd_half find v(vdd) when copy_na=$&half rise=1
let settled_na = copy_avg
let ready_v = vdd_half
let pbias_na = pmos_avg * 1e9
let block_na = -supply_avg * 1e9 - pbias_na
print settled_na ready_v pbias_na block_na
.endc
.end
