* freshtrim top level
.subckt freshtrim vip vin vop von vcm ibias clk rst_n g4 done avdd avss dvdd dvss
+ logic_low={0.3*dvdd} logic_high={0.7*dvdd} logic_delay=10p

* analog core
Xanalog vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4_b avdd
+ avss dvdd dvss ftr_analog

* clock and reset input buffers
Xbclk clk dvss dvss dvdd dvdd clk_b sky130_fd_sc_hd__buf_2
Xbrst rst_n dvss dvss dvdd dvdd rst_b sky130_fd_sc_hd__buf_2
Xbg4 g4 dvss dvss dvdd dvdd g4_b sky130_fd_sc_hd__buf_2

* control buffers between the logic and the analog core
Xbrun run_d dvss dvss dvdd dvdd run sky130_fd_sc_hd__buf_2
Xborst orst_d dvss dvss dvdd dvdd orst sky130_fd_sc_hd__buf_2
Xblclk lclk_d dvss dvss dvdd dvdd lclk sky130_fd_sc_hd__buf_2
Xbhalf half_d dvss dvss dvdd dvdd half sky130_fd_sc_hd__buf_2
Xbt6 t6_d dvss dvss dvdd dvdd t6 sky130_fd_sc_hd__buf_2
Xbt5 t5_d dvss dvss dvdd dvdd t5 sky130_fd_sc_hd__buf_2
Xbt4 t4_d dvss dvss dvdd dvdd t4 sky130_fd_sc_hd__buf_2
Xbt3 t3_d dvss dvss dvdd dvdd t3 sky130_fd_sc_hd__buf_2
Xbt2 t2_d dvss dvss dvdd dvdd t2 sky130_fd_sc_hd__buf_2
Xbt1 t1_d dvss dvss dvdd dvdd t1 sky130_fd_sc_hd__buf_2
Xbt0 t0_d dvss dvss dvdd dvdd t0 sky130_fd_sc_hd__buf_2
Xbdone done_d dvss dvss dvdd dvdd done sky130_fd_sc_hd__buf_2

* estimated wiring
Cw_clk_b clk_b dvss 5f
Cw_rst_b rst_b dvss 5f
Cw_g4_b g4_b dvss 5f
Cw_cmp cmp dvss 5f

* calibration logic
* The search runs in Icarus through d_cosim. Its vectors are {cmp, rst_n, clk}
* in and {done, trim[6:0], half, lclk, orst, run} out, most significant first.
* The input thresholds default to fractions of the final dvdd. A deck that
* releases rst_n during the supply ramp must fix them below the ramping dvdd,
* because the kit's cells switch from well under 1 V.
.model sar_in adc_bridge in_low={logic_low} in_high={logic_high} rise_delay={logic_delay}
+ fall_delay={logic_delay}
.model sar_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ftr_sar_cosim.vvp"] delay=0.1n
Ain [cmp rst_b clk_b] [cmp_l rst_l clk_l] sar_in
Asar [cmp_l rst_l clk_l] [done_l t6_l t5_l t4_l t3_l t2_l t1_l t0_l half_l lclk_l orst_l run_l] sar_logic
Aout [done_l t6_l t5_l t4_l t3_l t2_l t1_l t0_l half_l lclk_l orst_l run_l]
+ [done_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d half_d lclk_d orst_d run_d] sar_out
.ends freshtrim
