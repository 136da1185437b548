* idd: supply current at 1.8 V after a ramp from 0 V, mid code
.include ../spice/dewtrip.spice

vsupply supply 0 pwl(0 0 1m {vdd} 8m {vdd})
rsupply supply vdd 100
xdut vdd 0 code0 code1 code2 code3 rstn dewtrip

rcode0 code0 0 10k
rcode1 code1 0 10k
rcode2 code2 0 10k
rcode3 code3 vdd 10k
cload rstn 0 1p

.save v(vdd) v(rstn) i(vsupply)
.tran 1u 8m 0 2u
.control
run
meas tran supply_a avg i(vsupply) from=6m to=8m
let current_na = -supply_a * 1e9
print current_na
meas tran rstn_end find v(rstn) at=8m
.endc
.end
