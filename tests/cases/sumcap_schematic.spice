* The cells of bench sumcap
* ftr_amp
.subckt ftr_amp vip vin rip rin rfp rfn gp gn s1p s1n vop von cms cmi vcm fp fn vbn vbnc vbpc vbp2 vbcm avdd avss
X0 fn gn tail avss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X6 fp gp tail avss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
Cw0 avdd avss 3.337e-13
Cw11 avdd gn 7.16165e-15
Cw12 avdd gp 2.0663e-16
Cw44 avss gn 1.4e-14
Cw45 avss gp 1.525e-14
Cw60 gp avss 0.75f
Cw61 gn avss
+ 1.2fF
Cw219 fn gn 2.48073e-15
Cw235 fp gp 2.49231e-15
Cw300 gn gp 4.1e-16
.ends ftr_amp

* ftr_bias
.subckt ftr_bias ibias vbn vbnc vbpc vbp2 vbcm vbdac avdd avss
Cw_gp gp avss 100f
.ends ftr_bias
