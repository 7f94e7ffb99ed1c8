freshtrim full-scale step, settling and output common mode
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

* 0.4 V a side about 0.9 V through 100 Ohm, about -0.79 to +0.79 V out,
* up at 2 us and down at 4 us with 1 ns edges
Vsp sp 0 pwl(0 0.7 2u 0.7 2.001u 1.1 4u 1.1 4.001u 0.7)
Vsn sn 0 pwl(0 1.1 2u 1.1 2.001u 0.7 4u 0.7 4.001u 1.1)
Rsp sp vip 100
Rsn sn vin 100

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

.options reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save vop von vcm
tran 0.2n 6u 0 0.2n
let vd = v(vop) - v(von)
let vcmo = (v(vop) + v(von)) / 2 - v(vcm)
wrdata step.dat vd vcmo

* levels before and after each edge
meas tran low_v avg vd from=1.8u to=2u
meas tran high_v avg vd from=3.8u to=4u
meas tran cm_settled_v avg vcmo from=3.8u to=4u
let step_v = high_v - low_v
echo "step_v = $&step_v"

* settling of the rising step to 1%, 0.1% and 0.025% of the step
let error_v = abs(vd - high_v) / step_v
meas tran end_1pct when error_v=0.01 cross=last from=2.001u to=3.8u
meas tran end_01pct when error_v=0.001 cross=last from=2.001u to=3.8u
meas tran end_0025pct when error_v=0.00025 cross=last from=2.001u to=3.8u
let settle_1pct_ns = (end_1pct - 2.001u) * 1e9
let settle_01pct_ns = (end_01pct - 2.001u) * 1e9
let settle_0025pct_ns = (end_0025pct - 2.001u) * 1e9
echo "settle_1pct_ns = $&settle_1pct_ns"
echo "settle_01pct_ns = $&settle_01pct_ns"
echo "settle_0025pct_ns = $&settle_0025pct_ns"

* output common mode: its excursion and its return within 1 mV
meas tran cm_min_v min vcmo from=2u to=3.8u
meas tran cm_max_v max vcmo from=2u to=3.8u
let cm_error_v = abs(vcmo - cm_settled_v)
meas tran cm_end when cm_error_v=1m cross=last from=2.001u to=3.8u
let cm_min_mv = (cm_min_v - cm_settled_v) * 1e3
let cm_max_mv = (cm_max_v - cm_settled_v) * 1e3
let cm_settle_ns = (cm_end - 2.001u) * 1e9
echo "cm_min_mv = $&cm_min_mv"
echo "cm_max_mv = $&cm_max_mv"
echo "cm_settle_ns = $&cm_settle_ns"
.endc
.end
