* ftr_latch StrongARM comparator
.subckt ftr_latch vop von lclk cmp dvdd dvss

* tail switch, wide for a fast start
Xtail tail lclk dvss dvss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* input pair, W*L = 12 um2 for 1.4 mV sigma of dVt; regular Vt matches better than lvt
Xinp xm vop tail dvss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xinn xp von tail dvss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* cross-coupled pair at L=0.3, because L=0.5 gave about 1 mV of hysteresis
Xnlm outm outp xm dvss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnlp outp outm xp dvss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xplm outm outp dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xplp outp outm dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while lclk is low
Xprom outm lclk dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprop outp lclk dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprxm xm lclk dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprxp xp lclk dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters give both sides a load that does not depend on the held state
Xiop setm outm dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xion setm outm dvss dvss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xipp setp outp dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xipn setp outp dvss dvss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR SR latch, setm high sets q
Xsmp1 sq setp dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsmp2 q qb sq dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsmn1 q setp dvss dvss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsmn2 q qb dvss dvss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xspp1 sqb setm dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xspp2 qb q sqb dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xspn1 qb setm dvss dvss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xspn2 qb q dvss dvss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverter from qb, so cmp follows q
Xobp cmp qb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xobn cmp qb dvss dvss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* estimated wiring
Cw_tail tail dvss 2f
Cw_xm xm dvss 2f
Cw_xp xp dvss 2f
Cw_outm outm dvss 3f
Cw_outp outp dvss 3f
Cw_setm setm dvss 2f
Cw_setp setp dvss 2f
Cw_q q dvss 2f
Cw_qb qb dvss 2f
.ends
