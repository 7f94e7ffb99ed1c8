* freshtrim whole circuit on a slow supply ramp
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/spice/freshtrim.spice

* supplies, vcm and ibias ramp together over 10 us
.include $ROOT/benches/power_up.spice
.param ramp=10u

* The logic reads its inputs at fixed levels, below the ramping dvdd, so it
* starts to count once the kit's input buffers swing past 0.8 V.
.param logic_low=0.3 logic_high=0.8

* Keep the input delay at 1 ps. With 10 ps, ngspice backed up past an input
* event that Icarus had already taken at a clock edge low in the ramp, and
* the run stopped on a time reversal.
.param logic_delay=1p

* 10 MHz clock from 50 ns, so a release on a whole 0.5 us lies half a cycle
* from a rising edge
Vclk clks 0 pulse(0 {dvdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk clks clk 200
Vg4 g4s 0 0
Rg4 g4s g4 200

* input held at 0.9 V
Vsp sp 0 pwl(0 0 {ramp} 0.9)
Vsn sn 0 pwl(0 0 {ramp} 0.9)
Rsp sp vip 100
Rsn sn vin 100
