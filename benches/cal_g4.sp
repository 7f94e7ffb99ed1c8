freshtrim calibration with g4 low, then again from reset with g4 high
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/spice/freshtrim.spice
.include $ROOT/benches/power_up.spice

* 10 MHz clock from 1.05 us, releases at 3 us and 10 us half a cycle from an
* edge, 0.5 ns edges through 200 Ohm
Vclk clks 0 pulse(0 {dvdd} 1.05u 0.5n 0.5n 49.5n 100n)
Rclk clks clk 200
Vrst rsts 0 pwl(0 0 3u 0 3.0005u {dvdd} 9.8u {dvdd} 9.8005u 0 10u 0 10.0005u {dvdd})
Rrst rsts rst_n 200

* g4 rises while reset is asserted again
Vg4 g4s 0 pwl(0 0 9.9u 0 9.9005u {dvdd})
Rg4 g4s g4 200

* 0.1 V differential through both searches, then zero for the offset
Vsp sp 0 pwl(0 0 1u 0.95 17u 0.95 17.005u 0.9)
Vsn sn 0 pwl(0 0 1u 0.85 17u 0.85 17.005u 0.9)
Rsp sp vip 100
Rsn sn vin 100

* about 3.6 mV of input offset
* A current into one fold node acts on the first stage as an input offset of
* I/gm1 (gm1 about 1.1 mS) in calibration and in amplify mode alike, as the
* trim DAC does. fp is a port of ftr_amp, so it keeps its name once drawn.
Ioffset avss xchip.xanalog.fp dc 4u

* KLU solves the transient faster than Sparse 1.3 (doc/failures.md, "Run
* time of the sign-off")
.options klu

.control
save vop von rst_n done g4 vip vin xchip.t6 xchip.t5 xchip.t4 xchip.t3 xchip.t2 xchip.t1 xchip.t0
tran 1n 18u 0 2n
wrdata cal_g4.dat v(rst_n) v(done) v(g4) v(vop) v(von) v(vip) v(vin) v(xchip.t6) v(xchip.t5) v(xchip.t4) v(xchip.t3) v(xchip.t2) v(xchip.t1) v(xchip.t0)
echo "cal_g4_ran = 1"
.endc
.end
