* ftr_bank four freshtrim columns on one bias and one logic instance
.subckt ftr_bank vip0 vin0 vop0 von0 vip1 vin1 vop1 von1 vip2 vin2 vop2 von2 vip3 vin3 vop3 von3
+ vcm ibias clk rst_n g4 pd done avdd avss dvdd dvss
+ logic_low={0.3*dvdd} logic_high={0.7*dvdd} logic_delay=10p

* analog core
Xanalog vip0 vin0 vop0 von0 vip1 vin1 vop1 von1 vip2 vin2 vop2 von2 vip3 vin3 vop3 von3 vcm ibias run orst lclk half
+ t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0
+ t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_6 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ cmp0 cmp1 cmp2 cmp3 g4_b pd_b avdd avss dvdd dvss ftr_bank_analog

* input buffers
Xbclk clk dvss dvss dvdd dvdd clk_b sky130_fd_sc_hd__buf_2
Xbrst rst_n dvss dvss dvdd dvdd rst_b sky130_fd_sc_hd__buf_2
* g4 and pd run across the tile, about 0.2 pF with the wire
Xbg4 g4 dvss dvss dvdd dvdd g4_b sky130_fd_sc_hd__buf_4
Xbpd pd dvss dvss dvdd dvdd pd_b sky130_fd_sc_hd__buf_4

* shared control lines, four columns each
Xbrun run_d dvss dvss dvdd dvdd run sky130_fd_sc_hd__buf_4
Xborst orst_d dvss dvss dvdd dvdd orst sky130_fd_sc_hd__buf_4
Xblclk lclk_d dvss dvss dvdd dvdd lclk sky130_fd_sc_hd__buf_4
Xbhalf half_d dvss dvss dvdd dvdd half sky130_fd_sc_hd__buf_4

* trim code lines, one column each
Xbt0_6 t0_6_d dvss dvss dvdd dvdd t0_6 sky130_fd_sc_hd__buf_2
Xbt0_5 t0_5_d dvss dvss dvdd dvdd t0_5 sky130_fd_sc_hd__buf_2
Xbt0_4 t0_4_d dvss dvss dvdd dvdd t0_4 sky130_fd_sc_hd__buf_2
Xbt0_3 t0_3_d dvss dvss dvdd dvdd t0_3 sky130_fd_sc_hd__buf_2
Xbt0_2 t0_2_d dvss dvss dvdd dvdd t0_2 sky130_fd_sc_hd__buf_2
Xbt0_1 t0_1_d dvss dvss dvdd dvdd t0_1 sky130_fd_sc_hd__buf_2
Xbt0_0 t0_0_d dvss dvss dvdd dvdd t0_0 sky130_fd_sc_hd__buf_2
Xbt1_6 t1_6_d dvss dvss dvdd dvdd t1_6 sky130_fd_sc_hd__buf_2
Xbt1_5 t1_5_d dvss dvss dvdd dvdd t1_5 sky130_fd_sc_hd__buf_2
Xbt1_4 t1_4_d dvss dvss dvdd dvdd t1_4 sky130_fd_sc_hd__buf_2
Xbt1_3 t1_3_d dvss dvss dvdd dvdd t1_3 sky130_fd_sc_hd__buf_2
Xbt1_2 t1_2_d dvss dvss dvdd dvdd t1_2 sky130_fd_sc_hd__buf_2
Xbt1_1 t1_1_d dvss dvss dvdd dvdd t1_1 sky130_fd_sc_hd__buf_2
Xbt1_0 t1_0_d dvss dvss dvdd dvdd t1_0 sky130_fd_sc_hd__buf_2
Xbt2_6 t2_6_d dvss dvss dvdd dvdd t2_6 sky130_fd_sc_hd__buf_2
Xbt2_5 t2_5_d dvss dvss dvdd dvdd t2_5 sky130_fd_sc_hd__buf_2
Xbt2_4 t2_4_d dvss dvss dvdd dvdd t2_4 sky130_fd_sc_hd__buf_2
Xbt2_3 t2_3_d dvss dvss dvdd dvdd t2_3 sky130_fd_sc_hd__buf_2
Xbt2_2 t2_2_d dvss dvss dvdd dvdd t2_2 sky130_fd_sc_hd__buf_2
Xbt2_1 t2_1_d dvss dvss dvdd dvdd t2_1 sky130_fd_sc_hd__buf_2
Xbt2_0 t2_0_d dvss dvss dvdd dvdd t2_0 sky130_fd_sc_hd__buf_2
Xbt3_6 t3_6_d dvss dvss dvdd dvdd t3_6 sky130_fd_sc_hd__buf_2
Xbt3_5 t3_5_d dvss dvss dvdd dvdd t3_5 sky130_fd_sc_hd__buf_2
Xbt3_4 t3_4_d dvss dvss dvdd dvdd t3_4 sky130_fd_sc_hd__buf_2
Xbt3_3 t3_3_d dvss dvss dvdd dvdd t3_3 sky130_fd_sc_hd__buf_2
Xbt3_2 t3_2_d dvss dvss dvdd dvdd t3_2 sky130_fd_sc_hd__buf_2
Xbt3_1 t3_1_d dvss dvss dvdd dvdd t3_1 sky130_fd_sc_hd__buf_2
Xbt3_0 t3_0_d dvss dvss dvdd dvdd t3_0 sky130_fd_sc_hd__buf_2
Xbdone done_d dvss dvss dvdd dvdd done sky130_fd_sc_hd__buf_2

* estimated wiring
Cw_clk_b clk_b dvss 5f
Cw_rst_b rst_b dvss 5f
Cw_pd_b pd_b dvss 5f
Cw_cmp0 cmp0 dvss 20f
Cw_cmp1 cmp1 dvss 20f
Cw_cmp2 cmp2 dvss 20f
Cw_cmp3 cmp3 dvss 20f

* calibration logic
* One Icarus instance runs the whole tile, because Icarus's library keeps
* static state and runs one simulation in a process. Its vectors are
* {cmp[3:0], pd, rst_n, clk} in and {done, trim3, trim2, trim1, trim0, half,
* lclk, orst, run} out, most significant first.
.model bank_in adc_bridge in_low={logic_low} in_high={logic_high} rise_delay={logic_delay}
+ fall_delay={logic_delay}
.model bank_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
.model bank_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ftr_bank_sar_cosim.vvp"] delay=0.1n
Ain [cmp3 cmp2 cmp1 cmp0 pd_b rst_b clk_b] [cmp3_l cmp2_l cmp1_l cmp0_l pd_l rst_l clk_l] bank_in
Asar [cmp3_l cmp2_l cmp1_l cmp0_l pd_l rst_l clk_l]
+ [done_l t3_6_l t3_5_l t3_4_l t3_3_l t3_2_l t3_1_l t3_0_l t2_6_l t2_5_l t2_4_l t2_3_l t2_2_l t2_1_l t2_0_l t1_6_l t1_5_l t1_4_l t1_3_l t1_2_l t1_1_l t1_0_l t0_6_l t0_5_l t0_4_l t0_3_l t0_2_l t0_1_l t0_0_l half_l lclk_l orst_l run_l] bank_logic
Aout [done_l t3_6_l t3_5_l t3_4_l t3_3_l t3_2_l t3_1_l t3_0_l t2_6_l t2_5_l t2_4_l t2_3_l t2_2_l t2_1_l t2_0_l t1_6_l t1_5_l t1_4_l t1_3_l t1_2_l t1_1_l t1_0_l t0_6_l t0_5_l t0_4_l t0_3_l t0_2_l t0_1_l t0_0_l half_l lclk_l orst_l run_l]
+ [done_d t3_6_d t3_5_d t3_4_d t3_3_d t3_2_d t3_1_d t3_0_d t2_6_d t2_5_d t2_4_d t2_3_d t2_2_d t2_1_d t2_0_d t1_6_d t1_5_d t1_4_d t1_3_d t1_2_d t1_1_d t1_0_d t0_6_d t0_5_d t0_4_d t0_3_d t0_2_d t0_1_d t0_0_d half_d lclk_d orst_d run_d] bank_out
.ends ftr_bank
