freshtrim THD against output amplitude at 200 kHz
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

* 0.206 V a side through 100 Ohm gives about 0.81 V peak differential out
.param vicm=0.9 amp=0.206
Vsp sp 0 sin({vicm} {amp} 200k 0 0 0)
Vsn sn 0 sin({vicm} {-amp} 200k 0 0 0)
Rsp sp vip 100
Rsn sn vin 100

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

.options reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save vop von

* drive for about 0.2, 0.4, 0.6, 0.8, 0.9 and 1.0 V peak differential out
alterparam amp = 0.0509
reset
tran 2n 12u 0 2n
let vd = v(vop) - v(von)
wrdata thd_a02.dat vd

alterparam amp = 0.1017
reset
tran 2n 12u 0 2n
let vd = v(vop) - v(von)
wrdata thd_a04.dat vd

alterparam amp = 0.1526
reset
tran 2n 12u 0 2n
let vd = v(vop) - v(von)
wrdata thd_a06.dat vd

alterparam amp = 0.2035
reset
tran 2n 12u 0 2n
let vd = v(vop) - v(von)
wrdata thd_a08.dat vd

alterparam amp = 0.2289
reset
tran 2n 12u 0 2n
let vd = v(vop) - v(von)
wrdata thd_a09.dat vd

alterparam amp = 0.2543
reset
tran 2n 12u 0 2n
let vd = v(vop) - v(von)
wrdata thd_a10.dat vd
.endc
.end
