freshtrim bank of four columns: power-up, calibration, amplification
.include $ROOT/spice/ftr_column.spice
.include $ROOT/spice/ftr_bank_analog.spice
.include $ROOT/spice/ftr_bank.spice
.include $ROOT/benches/bank_fixture.spice

* the tile
Xbank vip0 vin0 vop0 von0 vip1 vin1 vop1 von1 vip2 vin2 vop2 von2 vip3 vin3 vop3 von3
+ vcm ibias clk rst_n g4 pd done avdd avss dvdd dvss ftr_bank

* 10 MHz clock from 1.05 us, so reset is released at 4 us half a cycle from an
* edge, 0.5 ns edges through 200 Ohm
Vclk clks 0 pulse(0 {dvdd} 1.05u 0.5n 0.5n 49.5n 100n)
Rclk clks clk 200
Vrst rsts 0 pwl(0 0 4u 0 4.0005u {dvdd})
Rrst rsts rst_n 200
Vg4 g4s 0 0
Rg4 g4s g4 200
Vpd pds 0 0
Rpd pds pd 200

* inputs at 0.9 V, then at 11 us a differential step of its own sign and
* size on each column, full scale on column 0
Vs0p s0p 0 pwl(0 0 1u 0.9 11u 0.9 11.005u 1.100)
Vs0n s0n 0 pwl(0 0 1u 0.9 11u 0.9 11.005u 0.700)
Rs0p s0p vip0 100
Rs0n s0n vin0 100
Vs1p s1p 0 pwl(0 0 1u 0.9 11u 0.9 11.005u 0.750)
Vs1n s1n 0 pwl(0 0 1u 0.9 11u 0.9 11.005u 1.050)
Rs1p s1p vip1 100
Rs1n s1n vin1 100
Vs2p s2p 0 pwl(0 0 1u 0.9 11u 0.9 11.005u 1.000)
Vs2n s2n 0 pwl(0 0 1u 0.9 11u 0.9 11.005u 0.800)
Rs2p s2p vip2 100
Rs2n s2n vin2 100
Vs3p s3p 0 pwl(0 0 1u 0.9 11u 0.9 11.005u 0.850)
Vs3n s3n 0 pwl(0 0 1u 0.9 11u 0.9 11.005u 0.950)
Rs3p s3p vip3 100
Rs3n s3n vin3 100

* replica of one DAC unit on column 0's DAC gate line, metered, for the time
* at which the unit current has settled
Vrep rep 0 0.9
XMrep0 rep xbank.xanalog.xcol0.vbdac_c rep1 avss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep1 rep1 xbank.xanalog.xcol0.vbdac_c rep2 avss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep2 rep2 xbank.xanalog.xcol0.vbdac_c rep3 avss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep3 rep3 xbank.xanalog.xcol0.vbdac_c avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KLU: one run at ss_cold took 505 s against 902 s with Sparse 1.3, with the
* same printed figures
.options klu

.control
save vop0 von0 vop1 von1 vop2 von2 vop3 von3 vip0 vin0 vip1 vin1 vip2 vin2 vip3 vin3 vcm rst_n done xbank.lclk vavdd#branch vdvdd#branch vrep#branch
save xbank.t0_6 xbank.t0_5 xbank.t0_4 xbank.t0_3 xbank.t0_2 xbank.t0_1 xbank.t0_0 xbank.t1_6 xbank.t1_5 xbank.t1_4 xbank.t1_3 xbank.t1_2 xbank.t1_1 xbank.t1_0 xbank.t2_6 xbank.t2_5 xbank.t2_4 xbank.t2_3 xbank.t2_2 xbank.t2_1 xbank.t2_0 xbank.t3_6 xbank.t3_5 xbank.t3_4 xbank.t3_3 xbank.t3_2 xbank.t3_1 xbank.t3_0
tran 1n 12u 0 2n
wrdata bank.dat v(vop0) v(von0) v(vop1) v(von1) v(vop2) v(von2) v(vop3) v(von3) v(vip0) v(vin0) v(vip1) v(vin1) v(vip2) v(vin2) v(vip3) v(vin3) v(vcm) v(rst_n) v(done) v(xbank.lclk) i(vavdd) i(vdvdd) i(vrep)
wrdata bank_code.dat v(xbank.t0_6) v(xbank.t0_5) v(xbank.t0_4) v(xbank.t0_3) v(xbank.t0_2) v(xbank.t0_1) v(xbank.t0_0) v(xbank.t1_6) v(xbank.t1_5) v(xbank.t1_4) v(xbank.t1_3) v(xbank.t1_2) v(xbank.t1_1) v(xbank.t1_0) v(xbank.t2_6) v(xbank.t2_5) v(xbank.t2_4) v(xbank.t2_3) v(xbank.t2_2) v(xbank.t2_1) v(xbank.t2_0) v(xbank.t3_6) v(xbank.t3_5) v(xbank.t3_4) v(xbank.t3_3) v(xbank.t3_2) v(xbank.t3_1) v(xbank.t3_0)
echo "bank_ran = 1"
.endc
.end
