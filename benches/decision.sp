freshtrim calibration decisions at code +32 then -1
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice

* inputs at 0.9 V through 100 Ohm
Vsp sp 0 0.9
Vsn sn 0 0.9
Rsp sp vip 100
Rsn sn vin 100

* calibration mode, two decisions of 2 reset, 5 amplify and 1 strobe cycles
Vrun runs 0 0
Rrun runs run 200
Vorst orsts 0 pwl(0 {dvdd} 1.0u {dvdd} 1.0005u 0 1.6u 0 1.6005u {dvdd} 1.8u {dvdd} 1.8005u 0)
Rorst orsts orst 200
Vlclk lclks 0 pwl(0 0 1.5u 0 1.5005u {dvdd} 1.6u {dvdd} 1.6005u 0 2.3u 0 2.3005u {dvdd} 2.4u {dvdd} 2.4005u 0)
Rlclk lclks lclk 200
Vhalf halfs 0 0
Rhalf halfs half 200

* code +32, then -1 from the second reset on
Vt6 t6s 0 pwl(0 0 1.6u 0 1.6005u {dvdd})
Rt6 t6s t6 200
Vt5 t5s 0 pwl(0 {dvdd} 1.6u {dvdd} 1.6005u 0)
Rt5 t5s t5 200
Vt4 t4s 0 0
Rt4 t4s t4 200
Vt3 t3s 0 0
Rt3 t3s t3 200
Vt2 t2s 0 0
Rt2 t2s t2 200
Vt1 t1s 0 0
Rt1 t1s t1 200
Vt0 t0s 0 pwl(0 0 1.6u 0 1.6005u {dvdd})
Rt0 t0s t0 200
Vg4 g4s 0 0
Rg4 g4s g4 200

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

* second-stage mismatch at the port, off for the first run
* 7 mV on one driver moves its current by gm8 x 7 mV, 13.1 uA at most over the
* corners (gm8 1.49 to 1.87 mS). It is injected at vop, because the drawn
* core's devices are renumbered by extraction and cannot be altered by name.
Imm avss vop dc 0

* KLU solves the transient faster than Sparse 1.3 (doc/failures.md, "Run
* time of the sign-off")
.options klu

.control
save vop von cmp dvdd
tran 0.5n 2.5u 0 2n

* comparator output at the end of each strobe, and the output it read
meas tran first find v(cmp) at=1.595u
meas tran second find v(cmp) at=2.395u
let vd = v(vop) - v(von)
meas tran read_first find vd at=1.5u
meas tran read_second find vd at=2.3u
meas tran high find v(dvdd) at=2.395u
let threshold = high / 2
let flipped = (first gt threshold) * (second lt threshold)
meas tran reset_nominal find vd at=1.79u
let reset_residue_mv = abs(reset_nominal) * 1000
echo "reset_residue_mv = $&reset_residue_mv"
let read_first_mv = read_first * 1000
let read_second_mv = read_second * 1000
echo "flipped = $&flipped"
echo "read_first_mv = $&read_first_mv"
echo "read_second_mv = $&read_second_mv"

* again with 7 mV of threshold mismatch in the second stage, which drives
* current through the output reset gate during every reset
alter Imm dc = 13.1u
tran 0.5n 2.5u 0 2n
meas tran first_mm find v(cmp) at=1.595u
meas tran second_mm find v(cmp) at=2.395u
let vd = v(vop) - v(von)
meas tran reset_mm find vd at=1.79u
meas tran high_mm find v(dvdd) at=2.395u
let threshold = high_mm / 2
let flipped_mm = (first_mm gt threshold) * (second_mm lt threshold)
let reset_mm_mv = abs(reset_mm) * 1000
echo "flipped_mm = $&flipped_mm"
echo "reset_residue_mm_mv = $&reset_mm_mv"
.endc
.end
