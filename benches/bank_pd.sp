freshtrim bank: power-down in the middle of a search, then a new search
.include $ROOT/spice/ftr_column.spice
.include $ROOT/spice/ftr_bank_analog.spice
.include $ROOT/spice/ftr_bank.spice
.include $ROOT/benches/bank_fixture.spice

* the tile
Xbank vip0 vin0 vop0 von0 vip1 vin1 vop1 von1 vip2 vin2 vop2 von2 vip3 vin3 vop3 von3
+ vcm ibias clk rst_n g4 pd done avdd avss dvdd dvss ftr_bank

* 10 MHz clock from 1.05 us, reset released at 2.5 us half a cycle from an
* edge, 0.5 ns edges through 200 Ohm
Vclk clks 0 pulse(0 {dvdd} 1.05u 0.5n 0.5n 49.5n 100n)
Rclk clks clk 200
Vrst rsts 0 pwl(0 0 2.5u 0 2.5005u {dvdd})
Rrst rsts rst_n 200
Vg4 g4s 0 0
Rg4 g4s g4 200

* pd from 5.3 us, in the third decision, to 6.3 us
Vpd pds 0 pwl(0 0 5.3u 0 5.3005u {dvdd} 6.3u {dvdd} 6.3005u 0)
Rpd pds pd 200

* inputs held at 0.9 V
Vs0p s0p 0 pwl(0 0 1u 0.9)
Vs0n s0n 0 pwl(0 0 1u 0.9)
Rs0p s0p vip0 100
Rs0n s0n vin0 100
Vs1p s1p 0 pwl(0 0 1u 0.9)
Vs1n s1n 0 pwl(0 0 1u 0.9)
Rs1p s1p vip1 100
Rs1n s1n vin1 100
Vs2p s2p 0 pwl(0 0 1u 0.9)
Vs2n s2n 0 pwl(0 0 1u 0.9)
Rs2p s2p vip2 100
Rs2n s2n vin2 100
Vs3p s3p 0 pwl(0 0 1u 0.9)
Vs3n s3n 0 pwl(0 0 1u 0.9)
Rs3p s3p vip3 100
Rs3n s3n vin3 100

* offsets of both signs and sizes, about 3.6, -2.0, 1.0 and -5.0 mV
* A current into one fold node acts on the first stage as an input offset of
* I/gm1 (gm1 about 1.1 mS), as the trim DAC does, so each column's search
* must find its own code. fp and fn are ports of ftr_amp and keep their names
* once drawn.
Ioffset0 avss xbank.xanalog.xcol0.fp dc 4u
Ioffset1 avss xbank.xanalog.xcol1.fn dc 2.2u
Ioffset2 avss xbank.xanalog.xcol2.fp dc 1.1u
Ioffset3 avss xbank.xanalog.xcol3.fn dc 5.5u

* KLU: one run at ss_cold took 505 s against 902 s with Sparse 1.3, with the
* same printed figures
.options klu

.control
save vop0 von0 vop1 von1 vop2 von2 vop3 von3 rst_n pd done xbank.lclk
save xbank.t0_6 xbank.t0_5 xbank.t0_4 xbank.t0_3 xbank.t0_2 xbank.t0_1 xbank.t0_0 xbank.t1_6 xbank.t1_5 xbank.t1_4 xbank.t1_3 xbank.t1_2 xbank.t1_1 xbank.t1_0 xbank.t2_6 xbank.t2_5 xbank.t2_4 xbank.t2_3 xbank.t2_2 xbank.t2_1 xbank.t2_0 xbank.t3_6 xbank.t3_5 xbank.t3_4 xbank.t3_3 xbank.t3_2 xbank.t3_1 xbank.t3_0
tran 1n 15u 0 2n
wrdata bank_pd.dat v(vop0) v(von0) v(vop1) v(von1) v(vop2) v(von2) v(vop3) v(von3) v(rst_n) v(pd) v(done) v(xbank.lclk)
wrdata bank_pd_code.dat v(xbank.t0_6) v(xbank.t0_5) v(xbank.t0_4) v(xbank.t0_3) v(xbank.t0_2) v(xbank.t0_1) v(xbank.t0_0) v(xbank.t1_6) v(xbank.t1_5) v(xbank.t1_4) v(xbank.t1_3) v(xbank.t1_2) v(xbank.t1_1) v(xbank.t1_0) v(xbank.t2_6) v(xbank.t2_5) v(xbank.t2_4) v(xbank.t2_3) v(xbank.t2_2) v(xbank.t2_1) v(xbank.t2_0) v(xbank.t3_6) v(xbank.t3_5) v(xbank.t3_4) v(xbank.t3_3) v(xbank.t3_2) v(xbank.t3_1) v(xbank.t3_0)
echo "bank_pd_ran = 1"
.endc
.end
