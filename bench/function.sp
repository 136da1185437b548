* function: whole circuit on a 1 ms ramp from 0 V at the mid code, then a slow fall
.include ../spice/dewtrip.spice

* the top is held for 250 ms, because at ss and 0 C the settled flag rises only about 100 ms after
* power-up. the ramp and the fall are listed in 10 us pieces, because every pwl corner is a time step
* there, while the hold runs on coarse steps
vsupply supply 0 pwl(0m 0 0.01m 0.0198 0.02m 0.0396 0.03m 0.0594 0.04m 0.0792 0.05m 0.099 0.06m 0.1188 0.07m 0.1386
+ 0.08m 0.1584 0.09m 0.1782 0.1m 0.198 0.11m 0.2178 0.12m 0.2376 0.13m 0.2574 0.14m 0.2772 0.15m 0.297
+ 0.16m 0.3168 0.17m 0.3366 0.18m 0.3564 0.19m 0.3762 0.2m 0.396 0.21m 0.4158 0.22m 0.4356 0.23m 0.4554
+ 0.24m 0.4752 0.25m 0.495 0.26m 0.5148 0.27m 0.5346 0.28m 0.5544 0.29m 0.5742 0.3m 0.594 0.31m 0.6138
+ 0.32m 0.6336 0.33m 0.6534 0.34m 0.6732 0.35m 0.693 0.36m 0.7128 0.37m 0.7326 0.38m 0.7524 0.39m 0.7722
+ 0.4m 0.792 0.41m 0.8118 0.42m 0.8316 0.43m 0.8514 0.44m 0.8712 0.45m 0.891 0.46m 0.9108 0.47m 0.9306
+ 0.48m 0.9504 0.49m 0.9702 0.5m 0.99 0.51m 1.01 0.52m 1.03 0.53m 1.049 0.54m 1.069 0.55m 1.089
+ 0.56m 1.109 0.57m 1.129 0.58m 1.148 0.59m 1.168 0.6m 1.188 0.61m 1.208 0.62m 1.228 0.63m 1.247
+ 0.64m 1.267 0.65m 1.287 0.66m 1.307 0.67m 1.327 0.68m 1.346 0.69m 1.366 0.7m 1.386 0.71m 1.406
+ 0.72m 1.426 0.73m 1.445 0.74m 1.465 0.75m 1.485 0.76m 1.505 0.77m 1.525 0.78m 1.544 0.79m 1.564
+ 0.8m 1.584 0.81m 1.604 0.82m 1.624 0.83m 1.643 0.84m 1.663 0.85m 1.683 0.86m 1.703 0.87m 1.723
+ 0.88m 1.742 0.89m 1.762 0.9m 1.782 0.91m 1.802 0.92m 1.822 0.93m 1.841 0.94m 1.861 0.95m 1.881
+ 0.96m 1.901 0.97m 1.921 0.98m 1.94 0.99m 1.96 1m 1.98 250m 1.98 250.01m 1.97 250.02m 1.96
+ 250.03m 1.95 250.04m 1.94 250.05m 1.93 250.06m 1.92 250.07m 1.91 250.08m 1.9 250.09m 1.89 250.1m 1.88
+ 250.11m 1.87 250.12m 1.86 250.13m 1.85 250.14m 1.84 250.15m 1.83 250.16m 1.82 250.17m 1.81 250.18m 1.8
+ 250.19m 1.79 250.2m 1.78 250.21m 1.77 250.22m 1.76 250.23m 1.75 250.24m 1.74 250.25m 1.73 250.26m 1.72
+ 250.27m 1.71 250.28m 1.7 250.29m 1.69 250.3m 1.68 250.31m 1.67 250.32m 1.66 250.33m 1.65 250.34m 1.64
+ 250.35m 1.63 250.36m 1.62 250.37m 1.61 250.38m 1.6 250.39m 1.59 250.4m 1.58 250.41m 1.57 250.42m 1.56
+ 250.43m 1.55 250.44m 1.54 250.45m 1.53 250.46m 1.52 250.47m 1.51 250.48m 1.5 250.49m 1.49 250.5m 1.48
+ 250.51m 1.47 250.52m 1.46 250.53m 1.45 250.54m 1.44 250.55m 1.43 250.56m 1.42 250.57m 1.41 250.58m 1.4
+ 250.59m 1.39 250.6m 1.38 250.61m 1.37 250.62m 1.36 250.63m 1.35 250.64m 1.34 250.65m 1.33 250.66m 1.32
+ 250.67m 1.31 250.68m 1.3 251m 1.3)
rsupply supply vdd 100
xdut vdd 0 code0 code1 code2 code3 rstn dewtrip

* mid code 8
rcode0 code0 0 10k
rcode1 code1 0 10k
rcode2 code2 0 10k
rcode3 code3 vdd 10k
cload rstn 0 1p

.save v(vdd) v(rstn)
.tran 1u 251m 0 25u
.control
run
let half = v(vdd) / 2
meas tran release_v find v(vdd) when v(rstn)=half rise=1
meas tran fall_v find v(vdd) when v(rstn)=half fall=1 from=250m
.endc
.end
