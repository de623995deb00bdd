* rodac settling run: reference buffer, pfd and t2d on transistors, behavioural dco and divide-by-m,
* logic in d_cosim
* the including deck sets m, band, fine, gain, test, cycles, step_cycle, step, dco_band, dco_p0 to
* dco_p4 (GHz at the table codes), dco_tau, divm_preload and divm_fb_delay, and includes the
* register program (loop_writes.sp) after this deck

* the top level of circuits/rodac_top.sp with its wire loads, the dco and divide-by-m behavioural
.subckt rodac_settling_top VDD VSS REF_IN RST_N REG_ADDR0 REG_ADDR1 REG_ADDR2 REG_ADDR3
+ REG_WDATA0 REG_WDATA1 REG_WDATA2 REG_WDATA3 REG_WDATA4 REG_WDATA5 REG_WDATA6 REG_WDATA7 REG_WE
+ REG_RDATA0 REG_RDATA1 REG_RDATA2 REG_RDATA3 REG_RDATA4 REG_RDATA5 REG_RDATA6 REG_RDATA7
+ LOCK

* reference and dither
cw_ref_in REF_IN VSS 8f  ; 50 um from the pad
xrefbuf REF_IN dit0 dit1 dit2 ckref ckref_d VDD VSS rodac_refbuf
cw_ckref_d ckref_d VSS 5f  ; 30 um to the pfd

* behavioural oscillator and divide-by-m; the output dividers do not act on the loop and are left out
xdco b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ fbin0 fbin1 fbin2 fbin3 fbin4 d_cal d_ckref ckv_d ckv VDD VSS rodac_behav_dco
+ band={dco_band} p0={dco_p0} p1={dco_p1} p2={dco_p2} p3={dco_p3} p4={dco_p4} tau={dco_tau}
cw_ckv ckv VSS 12f  ; 80 um to divm, div2 and the t2d
xdivm ckv_d d_restart fb_d VSS rodac_behav_divm m={m} preload={divm_preload} fb_delay={divm_fb_delay}
afb_out [fb_d] [fb_a] rodac_from_logic
xfb_out fb_a VSS VSS VDD VDD fb sky130_fd_sc_hd__buf_2
cw_fb fb VSS 6f  ; 40 um to the pfd

* detector
xpfd ckref_d fb restart up dn VDD VSS rodac_pfd
cw_up up VSS 3f  ; 20 um, pfd beside the t2d
cw_dn dn VSS 3f
xt2d up dn ckv cal ckref rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 sign VDD VSS rodac_t2d

* analog to logic
cw_ckref ckref VSS 15f  ; 100 um to the clock root
xin_ckref ckref VSS VSS VDD VDD n_ckref sky130_fd_sc_hd__buf_2
cw_t0 t0 VSS 15f  ; 100 um each to the logic
cw_t1 t1 VSS 15f
cw_t2 t2 VSS 15f
cw_t3 t3 VSS 15f
cw_t4 t4 VSS 15f
cw_t5 t5 VSS 15f
cw_t6 t6 VSS 15f
cw_t7 t7 VSS 15f
cw_t8 t8 VSS 15f
cw_t9 t9 VSS 15f
cw_t10 t10 VSS 15f
cw_t11 t11 VSS 15f
cw_t12 t12 VSS 15f
cw_t13 t13 VSS 15f
cw_t14 t14 VSS 15f
cw_t15 t15 VSS 15f
cw_t16 t16 VSS 15f
cw_t17 t17 VSS 15f
cw_t18 t18 VSS 15f
cw_t19 t19 VSS 15f
cw_t20 t20 VSS 15f
cw_t21 t21 VSS 15f
cw_t22 t22 VSS 15f
cw_t23 t23 VSS 15f
cw_t24 t24 VSS 15f
cw_t25 t25 VSS 15f
cw_t26 t26 VSS 15f
cw_t27 t27 VSS 15f
cw_t28 t28 VSS 15f
cw_t29 t29 VSS 15f
cw_t30 t30 VSS 15f
cw_sign sign VSS 15f
xin_t0 t0 VSS VSS VDD VDD n_t0 sky130_fd_sc_hd__buf_2
xin_t1 t1 VSS VSS VDD VDD n_t1 sky130_fd_sc_hd__buf_2
xin_t2 t2 VSS VSS VDD VDD n_t2 sky130_fd_sc_hd__buf_2
xin_t3 t3 VSS VSS VDD VDD n_t3 sky130_fd_sc_hd__buf_2
xin_t4 t4 VSS VSS VDD VDD n_t4 sky130_fd_sc_hd__buf_2
xin_t5 t5 VSS VSS VDD VDD n_t5 sky130_fd_sc_hd__buf_2
xin_t6 t6 VSS VSS VDD VDD n_t6 sky130_fd_sc_hd__buf_2
xin_t7 t7 VSS VSS VDD VDD n_t7 sky130_fd_sc_hd__buf_2
xin_t8 t8 VSS VSS VDD VDD n_t8 sky130_fd_sc_hd__buf_2
xin_t9 t9 VSS VSS VDD VDD n_t9 sky130_fd_sc_hd__buf_2
xin_t10 t10 VSS VSS VDD VDD n_t10 sky130_fd_sc_hd__buf_2
xin_t11 t11 VSS VSS VDD VDD n_t11 sky130_fd_sc_hd__buf_2
xin_t12 t12 VSS VSS VDD VDD n_t12 sky130_fd_sc_hd__buf_2
xin_t13 t13 VSS VSS VDD VDD n_t13 sky130_fd_sc_hd__buf_2
xin_t14 t14 VSS VSS VDD VDD n_t14 sky130_fd_sc_hd__buf_2
xin_t15 t15 VSS VSS VDD VDD n_t15 sky130_fd_sc_hd__buf_2
xin_t16 t16 VSS VSS VDD VDD n_t16 sky130_fd_sc_hd__buf_2
xin_t17 t17 VSS VSS VDD VDD n_t17 sky130_fd_sc_hd__buf_2
xin_t18 t18 VSS VSS VDD VDD n_t18 sky130_fd_sc_hd__buf_2
xin_t19 t19 VSS VSS VDD VDD n_t19 sky130_fd_sc_hd__buf_2
xin_t20 t20 VSS VSS VDD VDD n_t20 sky130_fd_sc_hd__buf_2
xin_t21 t21 VSS VSS VDD VDD n_t21 sky130_fd_sc_hd__buf_2
xin_t22 t22 VSS VSS VDD VDD n_t22 sky130_fd_sc_hd__buf_2
xin_t23 t23 VSS VSS VDD VDD n_t23 sky130_fd_sc_hd__buf_2
xin_t24 t24 VSS VSS VDD VDD n_t24 sky130_fd_sc_hd__buf_2
xin_t25 t25 VSS VSS VDD VDD n_t25 sky130_fd_sc_hd__buf_2
xin_t26 t26 VSS VSS VDD VDD n_t26 sky130_fd_sc_hd__buf_2
xin_t27 t27 VSS VSS VDD VDD n_t27 sky130_fd_sc_hd__buf_2
xin_t28 t28 VSS VSS VDD VDD n_t28 sky130_fd_sc_hd__buf_2
xin_t29 t29 VSS VSS VDD VDD n_t29 sky130_fd_sc_hd__buf_2
xin_t30 t30 VSS VSS VDD VDD n_t30 sky130_fd_sc_hd__buf_2
xin_sign sign VSS VSS VDD VDD n_sign sky130_fd_sc_hd__buf_2

* pins to logic
xin_rst_n RST_N VSS VSS VDD VDD n_rst_n sky130_fd_sc_hd__buf_2
xin_a0 REG_ADDR0 VSS VSS VDD VDD n_a0 sky130_fd_sc_hd__buf_2
xin_a1 REG_ADDR1 VSS VSS VDD VDD n_a1 sky130_fd_sc_hd__buf_2
xin_a2 REG_ADDR2 VSS VSS VDD VDD n_a2 sky130_fd_sc_hd__buf_2
xin_a3 REG_ADDR3 VSS VSS VDD VDD n_a3 sky130_fd_sc_hd__buf_2
xin_wd0 REG_WDATA0 VSS VSS VDD VDD n_wd0 sky130_fd_sc_hd__buf_2
xin_wd1 REG_WDATA1 VSS VSS VDD VDD n_wd1 sky130_fd_sc_hd__buf_2
xin_wd2 REG_WDATA2 VSS VSS VDD VDD n_wd2 sky130_fd_sc_hd__buf_2
xin_wd3 REG_WDATA3 VSS VSS VDD VDD n_wd3 sky130_fd_sc_hd__buf_2
xin_wd4 REG_WDATA4 VSS VSS VDD VDD n_wd4 sky130_fd_sc_hd__buf_2
xin_wd5 REG_WDATA5 VSS VSS VDD VDD n_wd5 sky130_fd_sc_hd__buf_2
xin_wd6 REG_WDATA6 VSS VSS VDD VDD n_wd6 sky130_fd_sc_hd__buf_2
xin_wd7 REG_WDATA7 VSS VSS VDD VDD n_wd7 sky130_fd_sc_hd__buf_2
xin_we REG_WE VSS VSS VDD VDD n_we sky130_fd_sc_hd__buf_2

* the t2d's reset comes from the pin through the logic's input buffer
xrst_t2d n_rst_n rst_n VDD VSS rodac_top_drive cw=15f

* logic
.model rodac_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model rodac_from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.model rodac_logic d_cosim simulation="ivlng" sim_args=["rodac_ctrl.vvp"] delay=200p
ato_logic
+ [n_t30 n_t29 n_t28 n_t27 n_t26 n_t25 n_t24 n_t23 n_t22 n_t21 n_t20 n_t19 n_t18 n_t17 n_t16 n_t15
+ n_t14 n_t13 n_t12 n_t11 n_t10 n_t9 n_t8 n_t7 n_t6 n_t5 n_t4 n_t3 n_t2 n_t1 n_t0 n_sign n_we
+ n_wd7 n_wd6 n_wd5 n_wd4 n_wd3 n_wd2 n_wd1 n_wd0 n_a3 n_a2 n_a1 n_a0 n_rst_n n_ckref]
+ [d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16 d_t15
+ d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_sign d_we
+ d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a3 d_a2 d_a1 d_a0 d_rst_n d_ckref]
+ rodac_to_logic
alogic
+ [d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16 d_t15
+ d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_sign d_we
+ d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a3 d_a2 d_a1 d_a0 d_rst_n d_ckref]
+ [d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_dit2 d_dit1 d_dit0 d_lock d_adc_en d_ls1 d_ls0 d_cal
+ d_restart d_ms2 d_ms1 d_ms0 d_fbin4 d_fbin3 d_fbin2 d_fbin1 d_fbin0 d_f30 d_f29 d_f28 d_f27
+ d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11
+ d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ rodac_logic
afrom_logic
+ [d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_dit2 d_dit1 d_dit0 d_lock d_adc_en d_ls1 d_ls0 d_cal
+ d_restart d_ms2 d_ms1 d_ms0 d_fbin4 d_fbin3 d_fbin2 d_fbin1 d_fbin0 d_f30 d_f29 d_f28 d_f27
+ d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11
+ d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [l_rd7 l_rd6 l_rd5 l_rd4 l_rd3 l_rd2 l_rd1 l_rd0 l_dit2 l_dit1 l_dit0 l_lock l_adc_en l_ls1 l_ls0 l_cal
+ l_restart l_ms2 l_ms1 l_ms0 l_fbin4 l_fbin3 l_fbin2 l_fbin1 l_fbin0 l_f30 l_f29 l_f28 l_f27
+ l_f26 l_f25 l_f24 l_f23 l_f22 l_f21 l_f20 l_f19 l_f18 l_f17 l_f16 l_f15 l_f14 l_f13 l_f12 l_f11
+ l_f10 l_f9 l_f8 l_f7 l_f6 l_f5 l_f4 l_f3 l_f2 l_f1 l_f0 l_b14 l_b13 l_b12 l_b11 l_b10 l_b9 l_b8
+ l_b7 l_b6 l_b5 l_b4 l_b3 l_b2 l_b1 l_b0]
+ rodac_from_logic

* logic to analog
xout_b0 l_b0 b0 VDD VSS rodac_top_drive cw=15f
xout_b1 l_b1 b1 VDD VSS rodac_top_drive cw=15f
xout_b2 l_b2 b2 VDD VSS rodac_top_drive cw=15f
xout_b3 l_b3 b3 VDD VSS rodac_top_drive cw=15f
xout_b4 l_b4 b4 VDD VSS rodac_top_drive cw=15f
xout_b5 l_b5 b5 VDD VSS rodac_top_drive cw=15f
xout_b6 l_b6 b6 VDD VSS rodac_top_drive cw=15f
xout_b7 l_b7 b7 VDD VSS rodac_top_drive cw=15f
xout_b8 l_b8 b8 VDD VSS rodac_top_drive cw=15f
xout_b9 l_b9 b9 VDD VSS rodac_top_drive cw=15f
xout_b10 l_b10 b10 VDD VSS rodac_top_drive cw=15f
xout_b11 l_b11 b11 VDD VSS rodac_top_drive cw=15f
xout_b12 l_b12 b12 VDD VSS rodac_top_drive cw=15f
xout_b13 l_b13 b13 VDD VSS rodac_top_drive cw=15f
xout_b14 l_b14 b14 VDD VSS rodac_top_drive cw=15f
xout_f0 l_f0 f0 VDD VSS rodac_top_drive cw=15f
xout_f1 l_f1 f1 VDD VSS rodac_top_drive cw=15f
xout_f2 l_f2 f2 VDD VSS rodac_top_drive cw=15f
xout_f3 l_f3 f3 VDD VSS rodac_top_drive cw=15f
xout_f4 l_f4 f4 VDD VSS rodac_top_drive cw=15f
xout_f5 l_f5 f5 VDD VSS rodac_top_drive cw=15f
xout_f6 l_f6 f6 VDD VSS rodac_top_drive cw=15f
xout_f7 l_f7 f7 VDD VSS rodac_top_drive cw=15f
xout_f8 l_f8 f8 VDD VSS rodac_top_drive cw=15f
xout_f9 l_f9 f9 VDD VSS rodac_top_drive cw=15f
xout_f10 l_f10 f10 VDD VSS rodac_top_drive cw=15f
xout_f11 l_f11 f11 VDD VSS rodac_top_drive cw=15f
xout_f12 l_f12 f12 VDD VSS rodac_top_drive cw=15f
xout_f13 l_f13 f13 VDD VSS rodac_top_drive cw=15f
xout_f14 l_f14 f14 VDD VSS rodac_top_drive cw=15f
xout_f15 l_f15 f15 VDD VSS rodac_top_drive cw=15f
xout_f16 l_f16 f16 VDD VSS rodac_top_drive cw=15f
xout_f17 l_f17 f17 VDD VSS rodac_top_drive cw=15f
xout_f18 l_f18 f18 VDD VSS rodac_top_drive cw=15f
xout_f19 l_f19 f19 VDD VSS rodac_top_drive cw=15f
xout_f20 l_f20 f20 VDD VSS rodac_top_drive cw=15f
xout_f21 l_f21 f21 VDD VSS rodac_top_drive cw=15f
xout_f22 l_f22 f22 VDD VSS rodac_top_drive cw=15f
xout_f23 l_f23 f23 VDD VSS rodac_top_drive cw=15f
xout_f24 l_f24 f24 VDD VSS rodac_top_drive cw=15f
xout_f25 l_f25 f25 VDD VSS rodac_top_drive cw=15f
xout_f26 l_f26 f26 VDD VSS rodac_top_drive cw=15f
xout_f27 l_f27 f27 VDD VSS rodac_top_drive cw=15f
xout_f28 l_f28 f28 VDD VSS rodac_top_drive cw=15f
xout_f29 l_f29 f29 VDD VSS rodac_top_drive cw=15f
xout_f30 l_f30 f30 VDD VSS rodac_top_drive cw=15f
xout_fbin0 l_fbin0 fbin0 VDD VSS rodac_top_drive cw=15f
xout_fbin1 l_fbin1 fbin1 VDD VSS rodac_top_drive cw=15f
xout_fbin2 l_fbin2 fbin2 VDD VSS rodac_top_drive cw=15f
xout_fbin3 l_fbin3 fbin3 VDD VSS rodac_top_drive cw=15f
xout_fbin4 l_fbin4 fbin4 VDD VSS rodac_top_drive cw=15f
xout_ms0 l_ms0 ms0 VDD VSS rodac_top_drive cw=18f
xout_ms1 l_ms1 ms1 VDD VSS rodac_top_drive cw=18f
xout_ms2 l_ms2 ms2 VDD VSS rodac_top_drive cw=18f
xout_restart l_restart restart VDD VSS rodac_top_drive cw=20f  ; divm and pfd
xout_cal l_cal cal VDD VSS rodac_top_drive cw=15f
xout_ls0 l_ls0 ls0 VDD VSS rodac_top_drive cw=18f
xout_ls1 l_ls1 ls1 VDD VSS rodac_top_drive cw=18f
xout_adc_en l_adc_en adc_en VDD VSS rodac_top_drive cw=18f
xout_dit0 l_dit0 dit0 VDD VSS rodac_top_drive cw=15f
xout_dit1 l_dit1 dit1 VDD VSS rodac_top_drive cw=15f
xout_dit2 l_dit2 dit2 VDD VSS rodac_top_drive cw=15f

* logic to pins
xout_rd0 l_rd0 REG_RDATA0 VDD VSS rodac_top_drive cw=1f
xout_rd1 l_rd1 REG_RDATA1 VDD VSS rodac_top_drive cw=1f
xout_rd2 l_rd2 REG_RDATA2 VDD VSS rodac_top_drive cw=1f
xout_rd3 l_rd3 REG_RDATA3 VDD VSS rodac_top_drive cw=1f
xout_rd4 l_rd4 REG_RDATA4 VDD VSS rodac_top_drive cw=1f
xout_rd5 l_rd5 REG_RDATA5 VDD VSS rodac_top_drive cw=1f
xout_rd6 l_rd6 REG_RDATA6 VDD VSS rodac_top_drive cw=1f
xout_rd7 l_rd7 REG_RDATA7 VDD VSS rodac_top_drive cw=1f
xout_lock l_lock LOCK VDD VSS rodac_top_drive cw=1f
.ends rodac_settling_top

.param tref=10n ref_delay=2n edge_rise=100p

* reference: two pulse trains in series, the second later by the step
vref_a ref_src ref_ab pulse(0 {vdd} {ref_delay - edge_rise / 2} {edge_rise} {edge_rise} {tref / 2 - edge_rise}
+ {tref} {step_cycle})
vref_b ref_ab 0 pulse(0 {vdd} {ref_delay + step_cycle * tref + step - edge_rise / 2} {edge_rise} {edge_rise}
+ {tref / 2 - edge_rise} {tref} {cycles - step_cycle})
rref ref_src REF_IN 50

xtop VDD VSS REF_IN RST_N REG_ADDR0 REG_ADDR1 REG_ADDR2 REG_ADDR3
+ REG_WDATA0 REG_WDATA1 REG_WDATA2 REG_WDATA3 REG_WDATA4 REG_WDATA5 REG_WDATA6 REG_WDATA7 REG_WE
+ REG_RDATA0 REG_RDATA1 REG_RDATA2 REG_RDATA3 REG_RDATA4 REG_RDATA5 REG_RDATA6 REG_RDATA7
+ LOCK rodac_settling_top

* loads: a kit input on each read line and on LOCK
xload_rd0 REG_RDATA0 VSS VSS VDD VDD rd0 sky130_fd_sc_hd__buf_1
xload_rd1 REG_RDATA1 VSS VSS VDD VDD rd1 sky130_fd_sc_hd__buf_1
xload_rd2 REG_RDATA2 VSS VSS VDD VDD rd2 sky130_fd_sc_hd__buf_1
xload_rd3 REG_RDATA3 VSS VSS VDD VDD rd3 sky130_fd_sc_hd__buf_1
xload_rd4 REG_RDATA4 VSS VSS VDD VDD rd4 sky130_fd_sc_hd__buf_1
xload_rd5 REG_RDATA5 VSS VSS VDD VDD rd5 sky130_fd_sc_hd__buf_1
xload_rd6 REG_RDATA6 VSS VSS VDD VDD rd6 sky130_fd_sc_hd__buf_1
xload_rd7 REG_RDATA7 VSS VSS VDD VDD rd7 sky130_fd_sc_hd__buf_1
xload_lock LOCK VSS VSS VDD VDD lock_q sky130_fd_sc_hd__buf_1

vdd VDD 0 {vdd}
vss VSS 0 0

* with a behavioural oscillator only edges need small steps
.tran 250p {cycles * tref}
.option method=trap bypass=1 klu
.save v(xtop.ckref) v(xtop.ckref_d) v(xtop.fb) v(LOCK) i(vdd)

.control
set num_threads=1
* xspice lowers trtol to 1 for the whole circuit unless told otherwise. 2 keeps the T2D's codes as at
* its bench's 0.5 on 141 of 147 loop intervals at tt, where 7 kept 94 (failure note on the settling time)
set xtrtol=2
* profile: the operating point, the set-up to the divider's release, then the rest
stop when time > 1p
run
rusage everything
delete all
stop when time > 400n
resume
rusage everything
delete all
resume
rusage everything
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(xtop.ckref) v(xtop.ckref_d) v(xtop.fb) v(LOCK)
* eprvcd takes at most 93 names
eprvcd xtop.d_b0 xtop.d_b1 xtop.d_b2 xtop.d_b3 xtop.d_b4 xtop.d_b5 xtop.d_b6 xtop.d_b7 xtop.d_b8
+ xtop.d_b9 xtop.d_b10 xtop.d_b11 xtop.d_b12 xtop.d_b13 xtop.d_b14 xtop.d_f0 xtop.d_f1 xtop.d_f2
+ xtop.d_f3 xtop.d_f4 xtop.d_f5 xtop.d_f6 xtop.d_f7 xtop.d_f8 xtop.d_f9 xtop.d_f10 xtop.d_f11
+ xtop.d_f12 xtop.d_f13 xtop.d_f14 xtop.d_f15 xtop.d_f16 xtop.d_f17 xtop.d_f18 xtop.d_f19 xtop.d_f20
+ xtop.d_f21 xtop.d_f22 xtop.d_f23 xtop.d_f24 xtop.d_f25 xtop.d_f26 xtop.d_f27 xtop.d_f28 xtop.d_f29
+ xtop.d_f30 xtop.d_fbin0 xtop.d_fbin1 xtop.d_fbin2 xtop.d_fbin3 xtop.d_fbin4 xtop.d_ms0 xtop.d_ms1
+ xtop.d_ms2 xtop.d_restart xtop.d_cal xtop.d_lock xtop.d_dit0 xtop.d_dit1 xtop.d_dit2 xtop.fb_d xtop.ckv_d
+ xtop.xdco.ckv_enable > code.vcd
.endc
