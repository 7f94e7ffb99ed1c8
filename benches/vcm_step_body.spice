* freshtrim output common mode after a 10 mV step of vcm

* input pins held at 0.9 V through 100 Ohm
Vsp sp 0 0.9
Vsn sn 0 0.9
Rsp sp vip 100
Rsn sn vin 100

* 10 mV step of the reference at 1 us, 1 ns edge
* A current of 10 mV / rvcm into vcm is the Norton form of the step behind
* the source's own resistance, so the fixture's Vref stays as it is.
Istep 0 vcm pwl(0 0 1u 0 1.001u {10m/rvcm})

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

.options reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save vop von vcm
tran 0.2n 5u 0 0.2n
let vcmo = (v(vop) + v(von)) / 2
wrdata vcm_step.dat vcmo v(vcm)

* levels before and after the step
meas tran before_v avg vcmo from=0.8u to=1u
meas tran after_v avg vcmo from=4.6u to=5u
let step_v = after_v - before_v
let step_mv = step_v * 1e3
echo "cm_step_mv = $&step_mv"

* overshoot and settling to 1% of the step
meas tran peak_v max vcmo from=1u to=5u
let overshoot_pct = (peak_v - after_v) / step_v * 100
echo "cm_overshoot_pct = $&overshoot_pct"
let error_v = abs(vcmo - after_v) / abs(step_v)
meas tran end_1pct when error_v=0.01 cross=last from=1.001u to=4.6u
let settle_1pct_ns = (end_1pct - 1.001u) * 1e9
echo "cm_settle_1pct_ns = $&settle_1pct_ns"
.endc
