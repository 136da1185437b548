* reference_block: vref on its held rail, its current, its settling on a ramp from 0 V and its hold on a fall
.include ../spice/dewtrip_quiet.spice
.include ../spice/dewtrip_reference.spice

vsupply supply 0 pwl(0 0 {ramp_us*1e-6} {vdd} 6m {vdd} 6.003m 1.5 7m 1.5)
rsupply supply vdd 100
xquiet vdd 0 vquiet dewtrip_quiet
xdut vquiet 0 vref dewtrip_reference

* ladder top unit, duplicator gates and wire, lumped
cload vref 0 20f

.save v(vdd) v(vref) v(vquiet) i(vsupply)
.tran 1u 7m 0 2u
.control
run
meas tran vref_v find v(vref) at=6m
meas tran supply_a avg i(vsupply) from=5m to=6m
let current_pa = -supply_a * 1e12
print current_pa
* settled once vref stays within 2 mV, entered from below or from above
meas tran peak_v max v(vref) from=0 to=6m
let below = vref_v - 0.002
let above = vref_v + 0.002
meas tran enter_below when v(vref)=below rise=1
let settle_us = enter_below * 1e6
if peak_v > above
  meas tran enter_above when v(vref)=above fall=last
  let settle_us = enter_above * 1e6
end
print settle_us
let overshoot_mv = (peak_v - vref_v) * 1e3
print overshoot_mv
meas tran after_fall find v(vref) at=6.05m
let fall_drop_mv = (vref_v - after_fall) * 1e3
print fall_drop_mv
.endc
.end
