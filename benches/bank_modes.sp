bank_modes: crosstalk, standby and wake-up of the bank's analog core
.include $ROOT/spice/ftr_column.spice
.include $ROOT/spice/ftr_bank_analog.spice
.include $ROOT/benches/bank_sources.spice

* supplies, vcm and ibias settled from the operating point on
.param ramp_from=1

Xdut vip0 vin0 vop0 von0 vip1 vin1 vop1 von1 vip2 vin2 vop2 von2 vip3 vin3 vop3 von3
+ vcm ibias run orst lclk half
+ t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0
+ t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_6 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ cmp0 cmp1 cmp2 cmp3 g4 pd avdd avss dvdd dvss ftr_bank_analog

* comparator outputs
Ccmp0 cmp0 dvss 20f
Ccmp1 cmp1 dvss 20f
Ccmp2 cmp2 dvss 20f
Ccmp3 cmp3 dvss 20f

* amplify mode in gain 2, each control through 200 Ohm
Vhigh high 0 {dvdd}
Vlow low 0 0
Rrun high run 200
Rorst low orst 200
Rlclk low lclk 200
Rhalf low half 200
Rg4 low g4 200

* trim codes +63, -63, +32, -32; t6 is the sign, high for negative
Rt0_6 low t0_6 200
Rt0_5 high t0_5 200
Rt0_4 high t0_4 200
Rt0_3 high t0_3 200
Rt0_2 high t0_2 200
Rt0_1 high t0_1 200
Rt0_0 high t0_0 200
Rt1_6 high t1_6 200
Rt1_5 high t1_5 200
Rt1_4 high t1_4 200
Rt1_3 high t1_3 200
Rt1_2 high t1_2 200
Rt1_1 high t1_1 200
Rt1_0 high t1_0 200
Rt2_6 low t2_6 200
Rt2_5 high t2_5 200
Rt2_4 low t2_4 200
Rt2_3 low t2_3 200
Rt2_2 low t2_2 200
Rt2_1 low t2_1 200
Rt2_0 low t2_0 200
Rt3_6 high t3_6 200
Rt3_5 high t3_5 200
Rt3_4 low t3_4 200
Rt3_3 low t3_3 200
Rt3_2 low t3_2 200
Rt3_1 low t3_1 200
Rt3_0 low t3_0 200

* power-down from the start, off at 2 us, on again from 5.3 to 5.8 us
Vpd pds 0 pwl(0 {dvdd} 2u {dvdd} 2.0005u 0 5.3u 0 5.3005u {dvdd} 5.8u {dvdd} 5.8005u 0)
Rpd pds pd 200

* column 0 steps by 0.4 V differential at 4.2 us and back at 4.6 us
Vsp0 sp0 0 pwl(0 0.9 4.2u 0.9 4.205u 1.1 4.6u 1.1 4.605u 0.9)
Vsn0 sn0 0 pwl(0 0.9 4.2u 0.9 4.205u 0.7 4.6u 0.7 4.605u 0.9)
Rsp0 sp0 vip0 100
Rsn0 sn0 vin0 100

* the quiet columns hold zero input
Vquiet quiet 0 0.9
Rsp1 quiet vip1 100
Rsn1 quiet vin1 100
Rsp2 quiet vip2 100
Rsn2 quiet vin2 100
Rsp3 quiet vip3 100
Rsn3 quiet vin3 100

* floating nodes of the power-down at each rail
* A bench's pd is too short for leakage to move them, so they start where
* seconds of pd could leave them: columns 0 and 1 at avss, 2 and 3 at avdd.
.ic v(xdut.xcol0.cmx)=0 v(xdut.xcol0.xamp.cmc)=0 v(xdut.xcol0.xamp.qd)=0 v(xdut.xcol0.s1p)=0 v(xdut.xcol0.s1n)=0
.ic v(xdut.xcol1.cmx)=0 v(xdut.xcol1.xamp.cmc)=0 v(xdut.xcol1.xamp.qd)=0 v(xdut.xcol1.s1p)=0 v(xdut.xcol1.s1n)=0
.ic v(xdut.xcol2.cmx)={vdd} v(xdut.xcol2.xamp.cmc)={vdd} v(xdut.xcol2.xamp.qd)={vdd} v(xdut.xcol2.s1p)={vdd} v(xdut.xcol2.s1n)={vdd}
.ic v(xdut.xcol3.cmx)={vdd} v(xdut.xcol3.xamp.cmc)={vdd} v(xdut.xcol3.xamp.qd)={vdd} v(xdut.xcol3.s1p)={vdd} v(xdut.xcol3.s1n)={vdd}

* KLU solves the transient faster than Sparse 1.3 (doc/failures.md, "Run
* time of the sign-off")
.options klu

.control
save vop0 von0 vop1 von1 vop2 von2 vop3 von3 vcm pd vip0 vin0 vavdd#branch vdvdd#branch vibias#branch
save xdut.xcol0.cmx xdut.xcol1.cmx xdut.xcol2.cmx xdut.xcol3.cmx vsp0#branch vsn0#branch vquiet#branch
tran 1n 7.85u 0 2n
wrdata bank_modes.dat v(vop0) v(von0) v(vop1) v(von1) v(vop2) v(von2) v(vop3) v(von3) v(vcm) v(pd) v(vip0) v(vin0) i(vavdd) i(vdvdd) i(vibias)
wrdata bank_modes_pd.dat v(xdut.xcol0.cmx) v(xdut.xcol1.cmx) v(xdut.xcol2.cmx) v(xdut.xcol3.cmx) i(vsp0) i(vsn0) i(vquiet)
echo "bank_modes_ran = 1"
.endc
.end
