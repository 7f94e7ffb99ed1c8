* ftr_bank_analog analog core of the bank
.subckt ftr_bank_analog vip0 vin0 vop0 von0 vip1 vin1 vop1 von1 vip2 vin2 vop2 von2 vip3 vin3 vop3 von3
+ vcm ibias run orst lclk half
+ t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0
+ t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_6 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ cmp0 cmp1 cmp2 cmp3 g4 pd avdd avss dvdd dvss

* shared bias with power-down
Xbias ibias vbn vbnc vbpc vbp2 vbcm vbdac pd avdd avss ftr_bank_bias

* column 0
Xcol0 vip0 vin0 vop0 von0 vcm run orst lclk half t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 cmp0 g4 pd
+ vbn vbnc vbpc vbp2 vbcm vbdac avdd avss dvdd dvss ftr_column

* column 1
Xcol1 vip1 vin1 vop1 von1 vcm run orst lclk half t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 cmp1 g4 pd
+ vbn vbnc vbpc vbp2 vbcm vbdac avdd avss dvdd dvss ftr_column

* column 2
Xcol2 vip2 vin2 vop2 von2 vcm run orst lclk half t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 cmp2 g4 pd
+ vbn vbnc vbpc vbp2 vbcm vbdac avdd avss dvdd dvss ftr_column

* column 3
Xcol3 vip3 vin3 vop3 von3 vcm run orst lclk half t3_6 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 cmp3 g4 pd
+ vbn vbnc vbpc vbp2 vbcm vbdac avdd avss dvdd dvss ftr_column

* estimated wiring of the shared bias lines, about 400 um each
Cw_vbn vbn avss 60f
Cw_vbnc vbnc avss 60f
Cw_vbpc vbpc avss 60f
Cw_vbp2 vbp2 avss 60f
Cw_vbcm vbcm avss 60f
Cw_vbdac vbdac avss 60f

* estimated wiring of the shared control lines, about 400 um each
Cw_run run dvss 50f
Cw_orst orst dvss 50f
Cw_lclk lclk dvss 50f
Cw_half half dvss 50f
Cw_g4 g4 dvss 50f
Cw_pd pd dvss 50f
.ends ftr_bank_analog
