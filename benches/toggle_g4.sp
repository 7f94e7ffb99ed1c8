freshtrim g4 toggled at gain 4's full-scale input, both signs
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice

* +0.2 V differential, then -0.2 V from 2.3 us, through 100 Ohm each side
Vsp sp 0 pwl(0 1.0 2.3u 1.0 2.305u 0.8)
Vsn sn 0 pwl(0 0.8 2.3u 0.8 2.305u 1.0)
Rsp sp vip 100
Rsn sn vin 100

.include $ROOT/benches/controls_code.spice

* g4 up and down at each sign, 0.5 ns edges
Vg4 g4s 0 pwl(0 0 0.3u 0 0.3005u {dvdd} 1.3u {dvdd} 1.3005u 0 2.6u 0 2.6005u {dvdd} 3.6u {dvdd} 3.6005u 0)
Rg4 g4s g4 200

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

* KLU solves the transient faster than Sparse 1.3 (doc/failures.md, "Run
* time of the sign-off")
.options klu

.control
save g4 vop von xdut.xamp.zrp xdut.xamp.zrn avdd avss vip vin
tran 1n 4.6u 0 1n
wrdata toggle_g4.dat v(g4) v(vop) v(von) v(xdut.xamp.zrp) v(xdut.xamp.zrn) v(avdd) v(avss) v(vip) v(vin)
echo "toggle_g4_ran = 1"
.endc
.end
