* rodac behavioural dco and divide-by-m for the settling run

* dco: the code off the logic's lines, this corner's table of the lock band (GHz at codes c0 to
* c4), the current-node pole as an rc and an xspice oscillator in GHz a volt. A band other than
* the lock band stops it, so a band change in the run cannot pass unseen. ckv_d is the oscillator
* itself; the t2d's ckv pin sees it only from a cal request to the third reference edge after cal
* falls, the only window in which the t2d uses it, which spares the solver two edges a cycle
.subckt rodac_behav_dco b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ fbin0 fbin1 fbin2 fbin3 fbin4 d_cal d_ckref ckv_d ckv VDD VSS
+ band=0 c0=0 c1=118 c2=512 c3=905 c4=1023 p0=0.5 p1=0.55 p2=0.6 p3=0.65 p4=0.7 tau=2.4n
bband vband 0 v = (v(b0) + v(b1) + v(b2) + v(b3) + v(b4) + v(b5) + v(b6) + v(b7) + v(b8) + v(b9)
+ + v(b10) + v(b11) + v(b12) + v(b13) + v(b14)) / {vdd}
bcode vcode 0 v = (32 * (v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6) + v(f7) + v(f8) + v(f9)
+ + v(f10) + v(f11) + v(f12) + v(f13) + v(f14) + v(f15) + v(f16) + v(f17) + v(f18) + v(f19)
+ + v(f20) + v(f21) + v(f22) + v(f23) + v(f24) + v(f25) + v(f26) + v(f27) + v(f28) + v(f29)
+ + v(f30)) + v(fbin0) + 2 * v(fbin1) + 4 * v(fbin2) + 8 * v(fbin3) + 16 * v(fbin4)) / {vdd}
btarget vtarget 0 v = (abs(v(vband) - {band}) < 0.5)
+ * pwl(v(vcode), {c0}, {p0}, {c1}, {p1}, {c2}, {p2}, {c3}, {p3}, {c4}, {p4})
rpole vtarget vctl 1k
cpole vctl 0 {tau / 1k}
aosc vctl ckv_d oscillator
* GHz a volt; the first segment keeps the frequency positive while the operating point is found
.model oscillator d_osc(cntl_array=[0 0.01 1] freq_array=[1e6 1e7 1e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)

* ckv window of the t2d
acal_1 d_cal d_ckref NULL NULL cal_1 NULL flop
acal_2 cal_1 d_ckref NULL NULL cal_2 NULL flop
acal_3 cal_2 d_ckref NULL NULL cal_3 NULL flop
aenable_or [d_cal cal_1 cal_2 cal_3] ckv_enable either
aenable [ckv_d ckv_enable] ckv_gated both
aout [ckv_gated] [ckv_a] from_behav
xbuf ckv_a VSS VSS VDD VDD ckv sky130_fd_sc_hd__buf_2
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12
+ fall_delay=1e-12)
.model both d_and(rise_delay=1e-12 fall_delay=1e-12)
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
.model from_behav dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.ends rodac_behav_dco

* divide-by-m: a one-hot count clocked by the behavioural ckv. While RESTART is high the count is
* held; the first fb edge rises m - preload ckv edges after the release (edges, from 1 to 9) and fb
* stays high for floor(m/2) counts. xspice primitives are used because ngspice backs up their
* state with a rejected time step, which it cannot do for d_cosim
.subckt rodac_behav_divm ckv_d d_restart fb_d VSS m=6 preload=0 fb_delay=350p
.param edges={m - preload}

* the selections of this m and preload, as constant logic levels
vpick1 s_pick1 0 {edges == 1 ? vdd : 0}
vpick2 s_pick2 0 {edges == 2 ? vdd : 0}
vpick3 s_pick3 0 {edges == 3 ? vdd : 0}
vpick4 s_pick4 0 {edges == 4 ? vdd : 0}
vpick5 s_pick5 0 {edges == 5 ? vdd : 0}
vpick6 s_pick6 0 {edges == 6 ? vdd : 0}
vpick7 s_pick7 0 {edges == 7 ? vdd : 0}
vpick8 s_pick8 0 {edges == 8 ? vdd : 0}
vpick9 s_pick9 0 {edges == 9 ? vdd : 0}
vwrap3 s_wrap3 0 {m == 4 ? vdd : 0}
vwrap4 s_wrap4 0 {m == 5 ? vdd : 0}
vwrap5 s_wrap5 0 {m == 6 ? vdd : 0}
vwrap6 s_wrap6 0 {m == 7 ? vdd : 0}
vwrap7 s_wrap7 0 {m == 8 ? vdd : 0}
vlive4 s_live4 0 {m > 4 ? vdd : 0}
vlive5 s_live5 0 {m > 5 ? vdd : 0}
vlive6 s_live6 0 {m > 6 ? vdd : 0}
vlive7 s_live7 0 {m > 7 ? vdd : 0}
vhalf2 s_half2 0 {m < 6 ? vdd : 0}
vhalf3 s_half3 0 {m == 6 || m == 7 ? vdd : 0}
vhalf4 s_half4 0 {m == 8 ? vdd : 0}
aselect [s_pick1 s_pick2 s_pick3 s_pick4 s_pick5 s_pick6 s_pick7 s_pick8 s_pick9 s_wrap3 s_wrap4
+ s_wrap5 s_wrap6 s_wrap7 s_live4 s_live5 s_live6 s_live7 s_half2 s_half3 s_half4 VSS]
+ [pick1 pick2 pick3 pick4 pick5 pick6 pick7 pick8 pick9 wrap3 wrap4 wrap5 wrap6 wrap7 live4 live5
+ live6 live7 half2 half3 half4 low] to_behav

* count from the release: token k is high from the k-th ckv edge after it to the next
arun d_restart run inverter
ahold d_restart ckv_d NULL NULL held NULL flop
atoken1 [held run] token1 both
anext1 token1 ckv_d NULL NULL token2 NULL flop
anext2 token2 ckv_d NULL NULL token3 NULL flop
anext3 token3 ckv_d NULL NULL token4 NULL flop
anext4 token4 ckv_d NULL NULL token5 NULL flop
anext5 token5 ckv_d NULL NULL token6 NULL flop
anext6 token6 ckv_d NULL NULL token7 NULL flop
anext7 token7 ckv_d NULL NULL token8 NULL flop
anext8 token8 ckv_d NULL NULL token9 NULL flop
aenter1 [token1 pick1] enter1 both
aenter2 [token2 pick2] enter2 both
aenter3 [token3 pick3] enter3 both
aenter4 [token4 pick4] enter4 both
aenter5 [token5 pick5] enter5 both
aenter6 [token6 pick6] enter6 both
aenter7 [token7 pick7] enter7 both
aenter8 [token8 pick8] enter8 both
aenter9 [token9 pick9] enter9 both

* the wrapping count: count 0 follows the entry or count m - 1
await3 [count3 wrap3] back3 both
await4 [count4 wrap4] back4 both
await5 [count5 wrap5] back5 both
await6 [count6 wrap6] back6 both
await7 [count7 wrap7] back7 both
azero [enter1 enter2 enter3 enter4 enter5 enter6 enter7 enter8 enter9 back3 back4 back5 back6 back7]
+ zero either
azero_run [zero run] zero_d both
acount0 zero_d ckv_d NULL NULL count0 NULL flop
astep1 [count0 run] step1 both
acount1 step1 ckv_d NULL NULL count1 NULL flop
astep2 [count1 run] step2 both
acount2 step2 ckv_d NULL NULL count2 NULL flop
astep3 [count2 run] step3 both
acount3 step3 ckv_d NULL NULL count3 NULL flop
astep4 [count3 run live4] step4 both
acount4 step4 ckv_d NULL NULL count4 NULL flop
astep5 [count4 run live5] step5 both
acount5 step5 ckv_d NULL NULL count5 NULL flop
astep6 [count5 run live6] step6 both
acount6 step6 ckv_d NULL NULL count6 NULL flop
astep7 [count6 run live7] step7 both
acount7 step7 ckv_d NULL NULL count7 NULL flop

* fb set by count 0 and cleared by count m/2: a flop's set and reset, so that no gate's own delay
* can cut a glitch into fb between two counts
ahalf2 [count2 half2] clear2 both
ahalf3 [count3 half3] clear3 both
ahalf4 [count4 half4] clear4 both
aclear [clear2 clear3 clear4] clear either
afb low low count0 clear fb_d NULL fb_flop
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model both d_and(rise_delay=1e-12 fall_delay=1e-12)
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12
+ fall_delay=1e-12)
.model fb_flop d_dff(clk_delay=1e-12 set_delay={fb_delay} reset_delay={fb_delay} ic=0 rise_delay=1e-12
+ fall_delay=1e-12)
.model to_behav adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.ends rodac_behav_divm
