* coupling: vsel's immediate move on a 0.3 V supply fall at 0.1 V/us, in percent of the fall
.include ../spice/dewtrip.spice

* the fall comes 300 ms after power-up, once the precharge has ended and vsel has settled at ss and 0 c
vsupply supply 0 pwl(0 0 1m {vdd} 300m {vdd} 300.003m {vdd-0.3} 300.2m {vdd-0.3})
rsupply supply vdd 100
xdut vdd 0 code0 code1 code2 code3 rstn dewtrip

* mid code 8
rcode0 code0 0 10k
rcode1 code1 0 10k
rcode2 code2 0 10k
rcode3 code3 vdd 10k
cload rstn 0 1p

.save v(vdd) v(rstn) v(xdut.vsel)
.tran 1u 300.2m 0 20u
.control
run
meas tran before find v(xdut.vsel) at=299.999m
meas tran after find v(xdut.vsel) at=300.003m
let vsel_pct = abs(after - before) / 0.3 * 100
print vsel_pct
.endc
.end
