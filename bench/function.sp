* function: whole circuit on a 1 ms ramp from 0 V at the mid code, then a slow fall
.include ../spice/dewtrip.spice

vsupply supply 0 pwl(0 0 1m 1.98 3m 1.98 3.68m 1.3 3.8m 1.3)
rsupply supply vdd 100
xdut vdd 0 code0 code1 code2 code3 rstn dewtrip

* mid code 8
rcode0 code0 0 10k
rcode1 code1 0 10k
rcode2 code2 0 10k
rcode3 code3 vdd 10k
cload rstn 0 1p

.save v(vdd) v(rstn)
.tran 0.5u 3.8m 0 0.5u
.control
run
let half = v(vdd) / 2
meas tran release_v find v(vdd) when v(rstn)=half rise=1
meas tran fall_v find v(vdd) when v(rstn)=half fall=1 from=3m
.endc
.end
