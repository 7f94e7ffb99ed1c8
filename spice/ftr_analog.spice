* ftr_analog analog core
.subckt ftr_analog vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp
+ avdd avss dvdd dvss

* bias
Xbias ibias vbn vbnc vbpc vbp2 vbcm vbdac avdd avss ftr_bias

* amplifier with its CMFB sense joined to the error amplifier
Xamp vip vin rip rin rfp rfn gp gn s1p s1n vop von cms cms vcm fp fn vbn vbnc vbpc vbp2 vbcm
+ avdd avss ftr_amp

* signal and reset switches
Xsw rip rin rfp rfn gp gn s1p s1n vop von vcm run orst avdd avss dvdd dvss ftr_sw

* offset trim
Xdac fp fn t6 t5 t4 t3 t2 t1 t0 half vbdac avdd avss dvdd dvss ftr_dac

* comparator
Xlatch vop von lclk cmp dvdd dvss ftr_latch
.ends ftr_analog
