* freshtrim whole circuit from a supply ramp, with its sources and loads

* supplies ramp from 0 to ramp
.param ramp=1u
Vavdd avdd 0 pwl(0 0 {ramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {ramp} {dvdd})
Vavss avss 0 0
Vdvss dvss 0 0

* references follow the supply up, each with its source impedance
Vref vref 0 pwl(0 0 {ramp} 0.9)
Rvcm vref vcm 1k
Ibias avdd ibias pwl(0 0 {ramp} 10u)
Rib avdd ibias 1meg
Cib avdd ibias 0.5p

* sampling capacitors and the done pin's load
XCload1 vop avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCload2 von avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
Cdone done dvss 20f

* logic input thresholds, at fractions of the final dvdd, and input delay,
* unless a deck sets them
.param logic_low={0.3*dvdd} logic_high={0.7*dvdd} logic_delay=10p
Xchip vip vin vop von vcm ibias clk rst_n g4 done avdd avss dvdd dvss freshtrim
+ logic_low={logic_low} logic_high={logic_high} logic_delay={logic_delay}
