freshtrim whole circuit: calibration after a slow supply ramp
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/spice/freshtrim.spice

* supplies, vcm and ibias ramp together over 10 us, and reset is released
* at release_at
.include $ROOT/benches/power_up.spice
.param ramp=10u release_at=10u
.csparam stop={release_at + 12u}

* 10 MHz clock from 50 ns, so a release on a whole 0.5 us lies half a cycle
* from a rising edge
Vclk clks 0 pulse(0 {dvdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk clks clk 200
Vrst rsts 0 pwl(0 0 {release_at} 0 {release_at + 0.5n} {dvdd})
Rrst rsts rst_n 200
Vg4 g4s 0 0
Rg4 g4s g4 200

* input held at 0.9 V
Vsp sp 0 pwl(0 0 {ramp} 0.9)
Vsn sn 0 pwl(0 0 {ramp} 0.9)
Rsp sp vip 100
Rsn sn vin 100

.control
save vop von vcm avdd rst_n done xchip.t6 xchip.t5 xchip.t4 xchip.t3 xchip.t2 xchip.t1 xchip.t0
tran 1n $&stop 0 2n
wrdata release.dat v(vop) v(von) v(rst_n) v(done) v(avdd) v(vcm) v(xchip.t6) v(xchip.t5) v(xchip.t4) v(xchip.t3) v(xchip.t2) v(xchip.t1) v(xchip.t0)
echo "release_ran = 1"
.endc
.end
