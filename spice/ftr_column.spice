* ftr_column one column of the bank
.subckt ftr_column vip vin vop von vcm run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 pd
+ vbn vbnc vbpc vbp2 vbcm vbdac avdd avss dvdd dvss

* amplifier with its CMFB sense joined to the error amplifier
Xamp vip vin rip rin rip2 rin2 rfp rfn gp gn s1p s1n vop von cms cms vcm fp fn vbn vbnc vbpc vbp2
+ vbcm gsel gsel_b avdd avss cmx ftr_amp

* signal, reset and power-down switches
Xsw rip rin rip2 rin2 rfp rfn gp gn s1p s1n vop von vcm run orst g4 gsel gsel_b avdd avss dvdd dvss
+ pd cmx ftr_sw

* DAC reference filter, 10 kOhm against the DAC's 30 pF of gates
* A full-scale step drives this column's fold node low, and the DAC's unit
* stacks there dump their channel charge into vbdac. Shared directly, that
* moved a quiet column's output at code -63 by 1.07 mV a clock period later
* at tt; through 10 kOhm, by 0.27 mV.
XRD vbdac vbdac_c avss sky130_fd_pr__res_high_po_0p35 l=8.7

* offset trim
Xdac fp fn t6 t5 t4 t3 t2 t1 t0 half vbdac_c avdd avss dvdd dvss ftr_dac

* comparator
Xlatch vop von lclk cmp dvdd dvss ftr_latch
.ends ftr_column
