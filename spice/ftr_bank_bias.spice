* ftr_bank_bias shared bias of the column bank
.subckt ftr_bank_bias ibias vbn vbnc vbpc vbp2 vbcm vbdac pd avdd avss

* power-down complement
* On avdd, so that the PMOS pull-ups' gates sit exactly at their source when off.
XMIN pd_b pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP pd_b pd avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ibias path, opened in power-down
* lvt, because its source sits at nref, near 0.77 V at 1.62 V and -20 C,
* where a regular device's body effect nearly turned it off: fed from an
* ideal 10 uA, the pin rose to 2.4 V.
XMS ibias pd_b nref avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pin lift in power-down, small, so its leakage stays out of ibias
* The feeding mirror then runs out of headroom and stops, where a pull to
* avss would take the whole 10 uA.
XML ibias pd_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ibias diode, one bias unit at 10 uA, cascoded as the column's reference
* Its cascode holds it at the sinks' 0.3 V, so nref sits where a column's
* own vbn would. While vbnc is still low at power-up, ibias lifts nref
* instead, which starts the copy below at once.
XMR nr nref avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMRC nref vbnc nr avss sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 nf=1 ad=0.96 as=0.96 pd=7.2 ps=7.2

* copy of the diode, one unit under a wide lvt cascode on its own gate
* The cascode holds the unit near 0.2 V without waiting for vbnc, which at
* 1.62 V and -20 C comes only near the end of the supply ramp. The copy
* stays small, so ibias alone moves nref.
XMF nf nref avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMFC pa nref nf avss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6

* PMOS mirror, 1 to 4, lvt for headroom at 1.62 V and -20 C
* Long, because its two drains sit 0.6 V apart at 1.98 V: at L=2 vbn sat
* 3.7 mV above a column's own at ff_hot, at L=4 2.2 mV.
XMPA pa pa avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMPB_0 vbn pa avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMPB_1 vbn pa avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMPB_2 vbn pa avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMPB_3 vbn pa avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2

* vbn diode, four copies of the unit and its cascode at 40 uA
* It charges the 12 pF of the four columns' tails and sinks at 40 uA, where
* ibias through the column's filter would take about 1.45 us. Built as the
* copy above, it holds vbn within 1 mV of a column's own at tt.
XMNV_0 nv0 vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNV_1 nv1 vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNV_2 nv2 vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNV_3 nv3 vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNVC_0 vbn vbn nv0 avss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMNVC_1 vbn vbn nv1 avss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMNVC_2 vbn vbn nv2 avss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMNVC_3 vbn vbn nv3 avss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6

* Every feed below is four copies of the column's device, so that each line
* sits where a column's own bias would put it.

* stage 2 diode feed, four times the column's 1.5 units
* These sinks have no cascode, so they conduct while vbnc is still low and
* start every cascoded branch.
XMN1_0 vbp2 vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMN1_1 vbp2 vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMN1_2 vbp2 vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMN1_3 vbp2 vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* stage 2 load diode, a tenth of each column's load
XMP1_0 vbp2 vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMP1_1 vbp2 vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMP1_2 vbp2 vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMP1_3 vbp2 vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* vbnc feed, copy of the diode current
XMP2_0 vbnc vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMP2_1 vbnc vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMP2_2 vbnc vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMP2_3 vbnc vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* vbnc diode, weak so the sinks keep 0.3 V
XMNB_0 vbnc vbnc avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB_1 vbnc vbnc avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB_2 vbnc vbnc avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB_3 vbnc vbnc avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbcm feed
* It has no cascode, because vbcm sits near 0.3 V at the low supply.
XMN2_0 vbcm vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN2_1 vbcm vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN2_2 vbcm vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN2_3 vbcm vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* fold reference, ten 2/4 fingers each, long like the fold sources
XMPR_0 pr0 vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=24.6 ps=27.4
XMPR_1 pr1 vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=24.6 ps=27.4
XMPR_2 pr2 vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=24.6 ps=27.4
XMPR_3 pr3 vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=24.6 ps=27.4

* fold reference cascodes, fold cascode density
XMPRC_0 vbcm vbpc pr0 avdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 nf=1 ad=0.96 as=0.96 pd=7.2 ps=7.2
XMPRC_1 vbcm vbpc pr1 avdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 nf=1 ad=0.96 as=0.96 pd=7.2 ps=7.2
XMPRC_2 vbcm vbpc pr2 avdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 nf=1 ad=0.96 as=0.96 pd=7.2 ps=7.2
XMPRC_3 vbcm vbpc pr3 avdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 nf=1 ad=0.96 as=0.96 pd=7.2 ps=7.2

* vbpc feed
XMN3_0 vbpc vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN3_1 vbpc vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN3_2 vbpc vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN3_3 vbpc vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* vbpc diode, weak so the fold sources keep 0.35 V
XMPB2_0 vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2_1 vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2_2 vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2_3 vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC reference, four copies of the column's, 160 uA
* The four DACs put about 120 pF on vbdac, four times a column's, so the
* feed is four times the column's too.
XMPD_0 vbdac vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=40 ad=11.6 as=11.9 pd=98 ps=100
XMPD_1 vbdac vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=40 ad=11.6 as=11.9 pd=98 ps=100
XMPD_2 vbdac vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=40 ad=11.6 as=11.9 pd=98 ps=100
XMPD_3 vbdac vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=40 ad=11.6 as=11.9 pd=98 ps=100

* DAC diode, forty 1/8 fingers at 1 uA each, the density of every DAC sink
XMND_0 vbdac vbdac avss avss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=40 ad=5.8 as=6.1 pd=52 ps=54
XMND_1 vbdac vbdac avss avss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=40 ad=5.8 as=6.1 pd=52 ps=54
XMND_2 vbdac vbdac avss avss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=40 ad=5.8 as=6.1 pd=52 ps=54
XMND_3 vbdac vbdac avss avss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=40 ad=5.8 as=6.1 pd=52 ps=54

* power-down pulls, NMOS lines to avss
* Minimum size where a pull needs no speed; vbdac's is wider, so that it
* empties the 120 pF of the DAC gates in about half a microsecond.
XMDN nref pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDV vbn pd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC vbnc pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDD vbdac pd avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pulls, PMOS lines to avdd
* vbcm's is wider for the 20 pF of fold source and DAC reference gates.
XMUA pa pd_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUP vbp2 pd_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUC vbcm pd_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUB vbpc pd_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* line decoupling, NMOS lines to avss, PMOS lines to avdd
* The cascode and load lines carry 0.3 to 1.4 pF of gates, and a slewing
* column kicks them through its fold and cascode nodes, so each gets 1 pF.
* vbn and vbcm carry 12 and 20 pF of gates to their own rail, and each
* column filters vbdac on its own, so those three need no more.
XCN vbnc avss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCP vbpc avdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2 vbp2 avdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* estimated wiring
Cw_nref nref avss 5f
Cw_nr nr avss 5f
Cw_nf nf avss 5f
Cw_nv0 nv0 avss 2f
Cw_nv1 nv1 avss 2f
Cw_nv2 nv2 avss 2f
Cw_nv3 nv3 avss 2f
Cw_pa pa avss 5f
Cw_pr0 pr0 avss 2f
Cw_pr1 pr1 avss 2f
Cw_pr2 pr2 avss 2f
Cw_pr3 pr3 avss 2f
Cw_pd_b pd_b avss 5f
.ends ftr_bank_bias
