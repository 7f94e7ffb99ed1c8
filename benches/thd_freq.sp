freshtrim THD against frequency, 1.6 Vpp differential output
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

* 0.206 V a side through 100 Ohm gives about 0.81 V peak differential out
.param vicm=0.9 amp=0.206 fsig=200k
Vsp sp 0 sin({vicm} {amp} {fsig} 0 0 0)
Vsn sn 0 sin({vicm} {-amp} {fsig} 0 0 0)
Rsp sp vip 100
Rsn sn vin 100

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

.options reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save vop von

* each run settles for 2 us, then the FFT script reads its last 4 us
* (2 periods at 200 kHz, 4 at 500 kHz and 1 MHz, 6 at 1.5 MHz, 8 at 2 MHz)
alterparam fsig=200k
reset
tran 2n 12u 0 2n
let vd = v(vop) - v(von)
wrdata thd_200k.dat vd

alterparam fsig=500k
reset
tran 2n 10u 0 2n
let vd = v(vop) - v(von)
wrdata thd_500k.dat vd

alterparam fsig=1meg
reset
tran 1n 6u 0 1n
let vd = v(vop) - v(von)
wrdata thd_1m.dat vd

alterparam fsig=1.5meg
reset
tran 1n 6u 0 1n
let vd = v(vop) - v(von)
wrdata thd_1m5.dat vd

alterparam fsig=2meg
reset
tran 1n 6u 0 1n
let vd = v(vop) - v(von)
wrdata thd_2m.dat vd
.endc
.end
