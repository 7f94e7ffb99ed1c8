* ftr_amp fully differential OTA
.subckt ftr_amp vip vin rip rin rip2 rin2 rfp rfn gp gn s1p s1n vop von cms cmi vcm fp fn vbn vbnc vbpc vbp2 vbcm
+ gsel gsel_b avdd avss cmx

* input pair, weak inversion for tail headroom, gm about 1.1 mS, area for offset
XM1P fp gp tail avss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.4 pd=75 ps=83
XM1N fn gn tail avss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.4 pd=75 ps=83

* tail, ten bias units
XMT tail vbn avss avss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=10 ad=11.6 as=12.76 pd=95.8 ps=105.4

* fold sources, fixed share 17 uA, long like the bias reference
XM3P fp vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=4 nf=8 ad=5.22 as=6.53 pd=43 ps=53.8
XM3N fn vbcm avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=4 nf=8 ad=5.22 as=6.53 pd=43 ps=53.8

* fold sources, fast CMFB share 61 uA, five times the CMFB diode
* The fixed share stays below the sink current plus half the DAC current. With
* the tail starved by a low output at power-up, the fold then still pulls s1p
* and s1n down, so the output rises and no second operating point exists.
XM4P fp cmc avdd avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=5 ad=4.35 as=4.35 pd=30.8 ps=30.8
XM4N fn cmc avdd avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=5 ad=4.35 as=4.35 pd=30.8 ps=30.8

* fold sources, integrating CMFB share about 7 uA
XM17P fp cmx avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM17N fn cmx avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* PMOS cascodes, lvt so vbpc stays above the sink headroom
XM5P s1p vbpc fp avdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.5 nf=2 ad=0.96 as=1.91 pd=7.2 ps=14.4
XM5N s1n vbpc fn avdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.5 nf=2 ad=0.96 as=1.91 pd=7.2 ps=14.4

* NMOS cascodes
XM6P s1p vbnc ksp avss sky130_fd_pr__nfet_01v8 w=6.6 l=0.5 nf=2 ad=0.96 as=1.91 pd=7.2 ps=14.4
XM6N s1n vbnc ksn avss sky130_fd_pr__nfet_01v8 w=6.6 l=0.5 nf=2 ad=0.96 as=1.91 pd=7.2 ps=14.4

* NMOS sinks, two bias units, long for flicker noise
XM7P ksp vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=18.6 ps=37.2
XM7N ksn vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=18.6 ps=37.2

* second stage drivers, 165 uA, gm about 1.7 mS
XM8P vop s1p avss avss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=23.2 ps=30.4
XM8N von s1n avss avss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=23.2 ps=30.4

* second stage loads, ten bias diodes, low saturation voltage for swing
XM9P vop vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=47.8 ps=52
XM9N von vbp2 avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=47.8 ps=52

* Miller capacitors, about 3.3 pF in all, set the 14 MHz crossover
* The fixed part and the removable part share the 40 x 40 um area, so gain 2
* keeps the whole capacitance.
XCCP s1p zp sky130_fd_pr__cap_mim_m3_1 w=34.64 l=34.64
XCCN s1n zn sky130_fd_pr__cap_mim_m3_1 w=34.64 l=34.64

* removable Miller part, a quarter of the area, open only in gain 4
* Gain 4 keeps 0.8 of gain 2's loop gain with it removed, the most that the
* dynamic range at ff_hot allows.
XCRP s1p zrp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRN s1n zrn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* removable part's switch at the zp end
* Open, the plate follows s1 through the capacitor and stays inside the
* rails whatever vop does. zp swings with vop over 0.5 to 1.3 V, so both
* halves carry it. 275 Ohm at 0.9 V at ss_cold, in series with a quarter of
* Cc, moves the Rz zero by less than a tenth. Its off capacitance stays on zp
* and zrp, in the fixed part.
XMCP_n zrp gsel_b zp avss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMCP_p zrp gsel zp avdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
XMCN_n zrn gsel_b zn avss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMCN_p zrn gsel zn avdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* zero resistors, 715 Ohm, just above 1/gm2
XRZP zp vop avss sky130_fd_pr__res_high_po_1p41 l=2
XRZN zn von avss sky130_fd_pr__res_high_po_1p41 l=2

* input resistors, 7.5 kOhm as two 3.75 kOhm units in series
* A unit is three 11.25 kOhm strips of 1.41 x 47.8 um in parallel, a 4.23 um
* wide resistor that the kit has no single strip for. Per 7.5 kOhm that is
* nine times the area of one 1.41 um strip, which cuts the Rf/Rin mismatch
* between the halves threefold. Calibration leaves that mismatch, and it
* moves the offset with the input common mode.
XRIPA1 vip ripm avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIPA2 vip ripm avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIPA3 vip ripm avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIPB1 ripm rip avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIPB2 ripm rip avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIPB3 ripm rip avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRINA1 vin rinm avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRINA2 vin rinm avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRINA3 vin rinm avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRINB1 rinm rin avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRINB2 rinm rin avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRINB3 rinm rin avss sky130_fd_pr__res_high_po_1p41 l=47.8

* second input resistors of gain 4, the same two units
XRIP2A1 vip rip2m avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIP2A2 vip rip2m avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIP2A3 vip rip2m avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIP2B1 rip2m rip2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIP2B2 rip2m rip2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIP2B3 rip2m rip2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIN2A1 vin rin2m avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIN2A2 vin rin2m avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIN2A3 vin rin2m avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIN2B1 rin2m rin2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIN2B2 rin2m rin2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRIN2B3 rin2m rin2 avss sky130_fd_pr__res_high_po_1p41 l=47.8

* feedback resistors, four of the same units in series, so both gains hold
XRFPA1 von rfp1 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPA2 von rfp1 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPA3 von rfp1 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPB1 rfp1 rfp2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPB2 rfp1 rfp2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPB3 rfp1 rfp2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPC1 rfp2 rfp3 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPC2 rfp2 rfp3 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPC3 rfp2 rfp3 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPD1 rfp3 rfp avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPD2 rfp3 rfp avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFPD3 rfp3 rfp avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFNA1 vop rfn1 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFNA2 vop rfn1 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFNA3 vop rfn1 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFNB1 rfn1 rfn2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFNB2 rfn1 rfn2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFNB3 rfn1 rfn2 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFNC1 rfn2 rfn3 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFNC2 rfn2 rfn3 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFNC3 rfn2 rfn3 avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFND1 rfn3 rfn avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFND2 rfn3 rfn avss sky130_fd_pr__res_high_po_1p41 l=47.8
XRFND3 rfn3 rfn avss sky130_fd_pr__res_high_po_1p41 l=47.8

* output CM sense, 200 kOhm each
XRCP vop cms avss sky130_fd_pr__res_high_po_0p35 l=180
XRCN von cms avss sky130_fd_pr__res_high_po_0p35 l=180

* sense bypass, 0.2 pF, ten times the cmi load
XCMP vop cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCMN von cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* fast CMFB pair, 12 uA a side, cmi side drives the fold share
XM10A cmc cmi cta avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XM10B cmd vcm ctb avss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* fast CMFB tails, 1.1 bias units each
XM11A cta vbn avss avss sky130_fd_pr__nfet_01v8 w=8.8 l=4 nf=1 ad=2.55 as=2.55 pd=18.2 ps=18.2
XM11B ctb vbn avss avss sky130_fd_pr__nfet_01v8 w=8.8 l=4 nf=1 ad=2.55 as=2.55 pd=18.2 ps=18.2

* degeneration, 23 kOhm, puts the CM crossover at half the differential one
XRCD cta ctb avss sky130_fd_pr__res_high_po_0p35 l=20

* fast CMFB diodes, small so their pole stays above 30 MHz
XM12A cpa cmc avdd avdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM12B cpb cmd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* diode cascodes, fold cascode density, copy at the fold node voltage
XM13A cmc vbpc cpa avdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 nf=1 ad=1.04 as=1.04 pd=7.8 ps=7.8
XM13B cmd vbpc cpb avdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 nf=1 ad=1.04 as=1.04 pd=7.8 ps=7.8

* integrating CMFB amplifier
* The fast path is degenerated, so alone it would leave a CM error of 6 mV per
* uA of current imbalance in the fold. This undegenerated amplifier integrates
* that error away on cmx. Its zero lies near 1 MHz, below the CM crossover.
* Its offset is the output common-mode error, so the pair and its mirror are
* sized for about 1.4 mV one sigma (60 seeds, extracted); at 4 x 2 um the
* error reached 11.8 mV in one of eight samples. Longer than 2 um, the pair's gate
* capacitance on cmi cost 4 degrees of common-mode margin at ff_hot.
XM14A cmx cmi qt avss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM14B qd vcm qt avss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* integrator tail, 0.2 bias units for a low zero
XM15 qt vbn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=4 nf=1 ad=0.46 as=0.46 pd=3.8 ps=3.8

* integrator mirror load, long for matching at little gate area on qd
XM16A qd qd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM16B cmx qd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* integrator capacitor, 1.3 pF split between avdd and avss
* The split starts cmx near its settled 0.72 V when the supply ramps. Wholly
* to avdd, cmx started 0.64 V high and slewed back for 1.5 us, and the output
* common mode sat 43 mV high at 2 us at ss_cold.
XCXP cmx avdd sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XCXN cmx avss sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* no wire loads here: the benches read the wiring from the extraction of
* layout/ftr_amp.py
.ends ftr_amp
