* ftr_analog analog core
.subckt ftr_analog vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4
+ avdd avss dvdd dvss

* bias
Xbias ibias vbn vbnc vbpc vbp2 vbcm vbdac avdd avss ftr_bias

* amplifier with its CMFB sense joined to the error amplifier
Xamp vip vin rip rin rip2 rin2 rfp rfn gp gn s1p s1n vop von cms cms vcm fp fn vbn vbnc vbpc vbp2
+ vbcm gsel gsel_b avdd avss cmx ftr_amp

* signal and reset switches, pd held low
Xsw rip rin rip2 rin2 rfp rfn gp gn s1p s1n vop von vcm run orst g4 gsel gsel_b avdd avss dvdd dvss
+ dvss cmx ftr_sw

* offset trim
Xdac fp fn t6 t5 t4 t3 t2 t1 t0 half vbdac avdd avss dvdd dvss ftr_dac

* comparator
Xlatch vop von lclk cmp dvdd dvss ftr_latch
.ends ftr_analog
