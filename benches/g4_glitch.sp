freshtrim g4 raised at an output peak and lowered at a zero crossing
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice

* 0.2 V differential peak at 200 kHz through 100 Ohm each side, 0.4 V out in
* gain 2 and 0.8 V in gain 4
Vsp sp 0 sin(0.9 0.1 200k)
Vsn sn 0 sin(0.9 -0.1 200k)
Rsp sp vip 100
Rsn sn vin 100

.include $ROOT/benches/controls_code.spice

* g4 up at the peak of the second period and down at the next zero crossing,
* 0.5 ns edges
Vg4 g4s 0 pwl(0 0 6.25u 0 6.2505u {dvdd} 7.5u {dvdd} 7.5005u 0)
Rg4 g4s g4 200

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

.control
save g4 vop von
tran 0.5n 9u 0 0.5n
wrdata g4_glitch.dat v(g4) v(vop) v(von)
echo "g4_glitch_ran = 1"
.endc
.end
