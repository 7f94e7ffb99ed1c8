freshtrim whole circuit: power-up, calibration, amplification
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/spice/freshtrim.spice
.include $ROOT/benches/power_up.spice

* 10 MHz clock from 1.05 us, so reset is released at 4 us half a cycle from an
* edge, 0.5 ns edges through 200 Ohm
Vclk clks 0 pulse(0 {dvdd} 1.05u 0.5n 0.5n 49.5n 100n)
Rclk clks clk 200
Vrst rsts 0 pwl(0 0 4u 0 4.0005u {dvdd})
Rrst rsts rst_n 200

* gain 4 from 16.3 us
Vg4 g4s 0 pwl(0 0 16.3u 0 16.3005u {dvdd})
Rg4 g4s g4 200

* input held at 0.9 V, then +0.2 V and -0.2 V differential steps, then -0.1 V
* before g4 rises and +0.1 V after, so gain 4 stays within 1.6 Vpp
Vsp sp 0 pwl(0 0 1u 0.9 12u 0.9 12.005u 1.0 14u 1.0 14.005u 0.8 16u 0.8 16.005u 0.85 17.3u 0.85 17.305u 0.95)
Vsn sn 0 pwl(0 0 1u 0.9 12u 0.9 12.005u 0.8 14u 0.8 14.005u 1.0 16u 1.0 16.005u 0.95 17.3u 0.95 17.305u 0.85)
Rsp sp vip 100
Rsn sn vin 100

* KLU solves the transient faster than Sparse 1.3: at tt 244 s against about
* 320 s, with the same printed figures
.options klu

.control
save vop von vcm rst_n done vip vin g4 vavdd#branch vdvdd#branch
save xchip.lclk xchip.t6 xchip.t5 xchip.t4 xchip.t3 xchip.t2 xchip.t1 xchip.t0
tran 1n 18.1u 0 2n
wrdata system.dat v(vop) v(von) v(vcm) v(rst_n) v(done) i(vavdd) i(vdvdd) v(vip) v(vin)
wrdata system_g4.dat v(g4)

* strobe and trim code for the datasheet's calibration plot
wrdata system_code.dat v(xchip.lclk) v(xchip.t6) v(xchip.t5) v(xchip.t4) v(xchip.t3) v(xchip.t2) v(xchip.t1) v(xchip.t0)
echo "system_ran = 1"
.endc
.end
