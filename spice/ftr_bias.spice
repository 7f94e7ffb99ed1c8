* ftr_bias OTA bias lines
.subckt ftr_bias ibias vbn vbnc vbpc vbp2 vbcm vbdac avdd avss

* NMOS reference unit, 8/4 for 10 uA, long for matching
XMN0 nr vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* reference cascode, sink cascode density
XMN0C ibias vbnc nr avss sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 nf=1 ad=0.96 as=0.96 pd=7.2 ps=7.2

* vbn filter, 23 kOhm against the gates
XRG ibias vbn avss sky130_fd_pr__res_high_po_0p35 l=20

* stage 2 diode feed, 1.5 units
* This sink has no cascode, so it conducts while vbnc is still low and starts
* every cascoded branch.
XMN1 vbp2 vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* stage 2 load diode, a tenth of each load
XMP1 vbp2 vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* vbnc feed, copy of the diode current
XMP2 vbnc vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* vbnc diode, weak so the sinks keep 0.3 V
XMNB vbnc vbnc avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbcm feed, one unit
* It has no cascode, because vbcm sits near 0.3 V at the low supply.
XMN2 vbcm vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* fold reference, ten 2/4 fingers, long like the fold sources
XMPR pr vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=24.6 ps=27.4

* fold reference cascode, fold cascode density
XMPRC vbcm vbpc pr avdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 nf=1 ad=0.96 as=0.96 pd=7.2 ps=7.2

* vbpc feed, one unit
XMN3 vbpc vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* vbpc diode, weak so the fold sources keep 0.35 V
XMPB vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC reference, four copies of the fold reference, 4 x ibias
* The DAC's 360 sink gates put about 30 pF on vbdac. At 1 uA it slewed for
* 10 us after power-up and the search ran on a moving unit; at 10 uA the late
* DAC current still pushed the output common mode 46 mV off at 2 us at ss_cold.
* It has no cascode, which left it in triode at 1.62 V and -20 C.
XMPD vbdac vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=40 ad=11.6 as=11.9 pd=98 ps=100

* DAC diode, forty 1/8 fingers at 1 uA each, the density of every DAC sink
XMND vbdac vbdac avss avss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=40 ad=5.8 as=6.1 pd=52 ps=54

* estimated wiring
Cw_vbn vbn avss 10f
Cw_vbnc vbnc avss 10f
Cw_vbpc vbpc avss 10f
Cw_vbp2 vbp2 avss 10f
Cw_vbcm vbcm avss 10f
Cw_vbdac vbdac avss 10f
.ends ftr_bias
