* ftr_sw signal and reset switches
.subckt ftr_sw rip rin rip2 rin2 rfp rfn gp gn s1p s1n vop von vcm run orst g4 gsel gsel_b
+ avdd avss dvdd dvss pd cmx

* run drivers
* run_a is low in amplify mode (Si, Sf on), run_t low in calibration
Xrun_n1 run_b run dvss dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrun_p1 run_b run dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrun_n2 run_t run_b dvss dvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrun_p2 run_t run_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* third stage drives six PMOS switch gates, about 0.7 pF
Xrun_n3 run_a run_t dvss dvss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrun_p3 run_a run_t dvdd dvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* run_c is high in amplify mode, six NMOS switch gates, about 50 fF
Xrun_n4 run_c run_a dvss dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrun_p4 run_c run_a dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* orst drivers
* about 0.1 pF of reset gates
Xorst_n1 orst_b orst dvss dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xorst_p1 orst_b orst dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xorst_n2 orst_t orst_b dvss dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xorst_p2 orst_t orst_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input switches Si
* Each signal switch is a transmission gate. The summing node sits at
* (2 vicm + vocm)/3, 0.83 V at an input common mode of 0.8 V, where the PMOS
* has lost gate drive and its Ron rises steeply as the node falls. The NMOS
* gains drive there, so the pair's Ron stays flat over 0.8 to 1.0 V.
* PMOS W=32 holds the HD3 from the Sf mid-node shift near -87 dBc at ss_cold
* for about 150 fF on gp, because Ron times gp cap is fixed at L=0.35.
* The smaller diffusion of every switch on gp faces gp.
Xsi_p gp run_a rip vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xsi_n gn run_a rin vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* NMOS W=4 flattens Ron at 0.83 V on both slow PMOS corners for 8 to 27 fF
* more on gp. W=6 to 12 gave 2.5 to 3.4 dB more HD2 at a full trim code at
* sf_cold, where gp and gn sit 15 mV apart.
Xsi_p_nfet gp run_c rip avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsi_n_nfet gn run_c rin avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* gain 4 select
* gsel_b is the NAND of run and g4, so Sg opens and the removable Miller part
* stays in during calibration whatever g4 is, and one trim code serves both
* gains. gsel_b drives the Sg PMOS and the Cc switches' NMOS gates, about
* 0.3 pF; gsel the Sg NMOS and the Cc switches' PMOS gates, about 0.45 pF.
* g4 is static, so these edges matter only when run rises after calibration,
* and then Si closes through three stages of run drivers as well.
* NAND, both NMOS twice the run_n2 width for the series stack, edges near 10 ns
Xgsel_na gsel_b run gsel_m dvss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgsel_nb gsel_m g4 dvss dvss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgsel_pa gsel_b run dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgsel_pb gsel_b g4 dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inverter to gsel, PMOS twice the NMOS for equal edges into the larger load
Xgsel_n gsel gsel_b dvss dvss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgsel_p gsel gsel_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gain 4 input switches Sg, copies of Si so that Ron_f = 2 Ron_i keeps
* gain 4 exact as well
* Open in gain 2, rip2 follows vip up to 1.2 V, 0.3 V above the vcm well.
* The few nA through that diffusion are bounded by gain 2's THD and offset
* at an input common mode of 1.0 V at ff_hot.
Xsg_p gp gsel_b rip2 vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xsg_n gn gsel_b rin2 vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xsg_p_nfet gp gsel rip2 avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsg_n_nfet gn gsel rin2 avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* feedback switches Sf, two Si in series
Xsf_p1 gp run_a sf_p vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xsf_p1_nfet gp run_c sf_p avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsf_p2 rfp run_a sf_p vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xsf_p2_nfet rfp run_c sf_p avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsf_n1 gn run_a sf_n vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xsf_n1_nfet gn run_c sf_n avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsf_n2 rfn run_a sf_n vcm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xsf_n2_nfet rfn run_c sf_n avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* summing node clamps Scm
* carry only gate current, so kept small to spare gp
Xscm_p gp run_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xscm_n gn run_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* resistor clamps Sri and Srf
* Srf carries up to 60 uA while the open-loop outputs swing
Xsri_p rip run_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xsri_n rin run_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xsrf_p rfp run_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xsrf_n rfn run_t vcm vcm sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* output reset gate
* sized for 1.7 kOhm at 0.9 V at ss_cold, where both halves are weakest
Xro_n vop orst_t von avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xro_p vop orst_b von avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* first-stage reset gate
* same as the output gate, s1 sits anywhere from 0.4 to 1.0 V; the NMOS
* carries the low end and the PMOS the high end, 1.6 kOhm at most at ss_cold
Xrs_n s1p orst_t s1n avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xrs_p s1p orst_b s1n avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* vcm decoupling
* All signal switch gates swing together when run changes, and their charge
* reaches the vcm well through the 1 kOhm reference. Without this capacitor
* vcm dipped 0.46 V for 30 ns when run rose, close to forward biasing the well;
* with it the dip is 84 mV.
XCvcm vcm avss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* power-down hold of the CMFB integrator
* With its tail off cmx floats, and leakage walks it towards a rail within
* seconds. Tied to vcm it starts from 0.05 to 0.48 V off its settled level,
* which follows avdd, when pd falls, instead of from a rail. lvt, so that
* 0.7 V of gate drive at 1.62 V still closes it.
Xpd_cmx cmx pd vcm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pull-downs of the first-stage outputs
* s1p and s1n float in pd. Left high they would turn on the second-stage
* drivers, which would then draw about 40 uA a side from the input pins
* through Rin and Rf, so they are held at avss. Minimum size, because they
* need no speed and must add little junction capacitance to s1.
Xpd_s1p s1p pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpd_s1n s1n pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wiring
Cw_run_b run_b dvss 2f
Cw_run_t run_t dvss 3f
Cw_run_a run_a dvss 8f
Cw_run_c run_c dvss 4f
Cw_orst_b orst_b dvss 3f
Cw_orst_t orst_t dvss 3f
Cw_sf_p sf_p vcm 2f
Cw_sf_n sf_n vcm 2f
Cw_gsel_m gsel_m dvss 1f
Cw_gsel_b gsel_b dvss 6f
Cw_gsel gsel dvss 4f
.ends
