* The cells of bench sumcap, rin2 missing
* ftr_amp, extracted by Magic
.subckt ftr_amp vip vin rip rin rip2 rfp rfn gp gn s1p s1n vop von cms cmi vcm fp fn vbn vbnc vbpc vbp2 vbcm
+ gsel gsel_b avdd avss
X0 fn gn tail avss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X1 fp gp tail avss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
Cw0 avdd avss 3.337e-13
Cw1 gp avss 6e-15
Cw2 avss gp 4f
Cw3 gn avss 10.1f
Cw4 gp gn 0.5f
Cw5 rip avss 7e-16
Cw6 avss rin 0.7fF
Cw7 rip2 avss 0.75f
Cw9 rfp avss 0.85f
Cw10 rfn avss 0.85f
Cw11 fp avss 4.5f
Cw12 fn avss 4.6f
Cw13 fp vop 3f
Cw14 s1p avss 9f
Cw15 s1n avss 9f
Cw16 s1p zp 0.8p
Cw17 vop avss 15f
Cw18 von avss 15.6f
Cw19 vop avdd 8f
Cw20 ripm avss 5.6f
Cw21 rinm avss 5.6f
Cw22 rip2m avss 5.5f
Cw23 rin2m avss 5.5f
Cw24 rfp1 avss 6f
Cw25 rfn1 avss 6.1f
Cw26 rfp2 avss 5.8f
Cw27 rfn2 avss 5.8f
Cw28 rfp3 avss 5.7f
Cw29 rfn3 avss 5.7f
Cw30 zp avss 22.3f
Cw31 zn avss 22.3f
Cw32 zrp avss 8.2f
Cw33 avss zrn 8.21f
.ends ftr_amp
