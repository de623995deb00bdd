* rodac reference buffer and dither delay

* dither line unit
* the main inverters replicate the t2d's linear stage (rodac_t2d_stage, its drive devices), so the unit
* delay follows d0 over corners. a plain line of them steps 0.78 d0, and only every other node rises,
* so the unit carries a true and a complement inverter: a rising edge then reaches one of them at every
* unit. each node is also driven from the other line two units back, which brings the step down to
* 5 d0/8 and pulls both lines into step, so rise and fall delays average out as in d0
.subckt rodac_refbuf_unit A_IN B_IN A_SKIP B_SKIP A B VDD VSS skip=3.4
xmap A A_IN VDD VDD sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78  ; t2d stage devices
xman A A_IN VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmbp B B_IN VDD VDD sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmbn B B_IN VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* feed-forward from two units back, same p to n ratio as the stage
xmfap A B_SKIP VDD VDD sky130_fd_pr__pfet_01v8 w={2.375*skip} l=0.15 ad={0.689*skip} as={0.689*skip}
+ pd={4.75*skip+0.58} ps={4.75*skip+0.58}  ; sets the step to 5 d0/8
xmfan A B_SKIP VSS VSS sky130_fd_pr__nfet_01v8 w={skip} l=0.15 ad={0.29*skip} as={0.29*skip}
+ pd={2*skip+0.58} ps={2*skip+0.58}
xmfbp B A_SKIP VDD VDD sky130_fd_pr__pfet_01v8 w={2.375*skip} l=0.15 ad={0.689*skip} as={0.689*skip}
+ pd={4.75*skip+0.58} ps={4.75*skip+0.58}
xmfbn B A_SKIP VSS VSS sky130_fd_pr__nfet_01v8 w={skip} l=0.15 ad={0.29*skip} as={0.29*skip}
+ pd={2*skip+0.58} ps={2*skip+0.58}

* cross-coupled pair, holds the lines complementary
xmcap A B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak against the stage
xmcan A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcbp B A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcbn B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* junction load
* the feed-forward alone leaves the step about 1% longer against d0 at ff than at tt. junction
* capacitance moves the other way, longer at ss and shorter at ff, so this load and the tap gate's
* junctions hold the step within 0.4% of its tt ratio at ss and ff
xmja A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=1.0 as=0.1218 pd=3.0 ps=1.42  ; off, drain only
xmjap A VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=1.0 as=0.1218 pd=3.0 ps=1.42
xmjb B VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=1.0 as=0.1218 pd=3.0 ps=1.42
xmjbp B VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=1.0 as=0.1218 pd=3.0 ps=1.42

cw_a A VSS 1f
cw_b B VSS 1f
.ends

* tap select gate
* every line node carries one, so every unit sees the same load. the line's own unit drives the shared
* node through the selected gate, so no small device of a single tap sets its delay
.subckt rodac_refbuf_gate TAP OUT SEL SEL_B VDD VSS
xmn TAP SEL OUT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; low resistance and mismatch against the shared node
xmp TAP SEL_B OUT VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt rodac_refbuf REF_IN DIT0 DIT1 DIT2 CKREF CKREF_D VDD VSS

* schmitt inverter
xmp1 pa REF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; input stack, twice the nmos for mobility
xmp2 sb REF_IN pa VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 sb REF_IN na VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 na REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf pa sb VSS VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; about 0.2 V of hysteresis each way
xmnf na sb VDD VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* logic clock driver
xmdp CKREF sb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; logic clock, 30 fF of route and the dither input
xmdn CKREF sb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* line start
* the complement comes from an inverter and the true phase from an always-on pass gate, which stands
* in for an inverter delay, so both lines start together; the eight lead units take out the rest
xmsp start_b CKREF VDD VDD sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmsn start_b CKREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmtp start_t VSS CKREF VDD sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78  ; as the inverter
xmtn start_t VDD CKREF VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* dither line
* when CKREF rises, even a nodes and odd b nodes rise. positions 0 to 7 are the rising nodes of units
* 8 to 15, and units 16 and 17 load the last taps as every other tap is loaded
xu0 start_b start_t start_t start_b a0 b0 VDD VSS rodac_refbuf_unit
xu1 a0 b0 start_b start_t a1 b1 VDD VSS rodac_refbuf_unit
xu2 a1 b1 a0 b0 a2 b2 VDD VSS rodac_refbuf_unit
xu3 a2 b2 a1 b1 a3 b3 VDD VSS rodac_refbuf_unit
xu4 a3 b3 a2 b2 a4 b4 VDD VSS rodac_refbuf_unit
xu5 a4 b4 a3 b3 a5 b5 VDD VSS rodac_refbuf_unit
xu6 a5 b5 a4 b4 a6 b6 VDD VSS rodac_refbuf_unit
xu7 a6 b6 a5 b5 a7 b7 VDD VSS rodac_refbuf_unit
xu8 a7 b7 a6 b6 a8 b8 VDD VSS rodac_refbuf_unit
xu9 a8 b8 a7 b7 a9 b9 VDD VSS rodac_refbuf_unit
xu10 a9 b9 a8 b8 a10 b10 VDD VSS rodac_refbuf_unit
xu11 a10 b10 a9 b9 a11 b11 VDD VSS rodac_refbuf_unit
xu12 a11 b11 a10 b10 a12 b12 VDD VSS rodac_refbuf_unit
xu13 a12 b12 a11 b11 a13 b13 VDD VSS rodac_refbuf_unit
xu14 a13 b13 a12 b12 a14 b14 VDD VSS rodac_refbuf_unit
xu15 a14 b14 a13 b13 a15 b15 VDD VSS rodac_refbuf_unit
xu16 a15 b15 a14 b14 a16 b16 VDD VSS rodac_refbuf_unit
xu17 a16 b16 a15 b15 a17 b17 VDD VSS rodac_refbuf_unit

* tap select
xt0 a8 sel sel0 sel0_b VDD VSS rodac_refbuf_gate
xt1 b9 sel sel1 sel1_b VDD VSS rodac_refbuf_gate
xt2 a10 sel sel2 sel2_b VDD VSS rodac_refbuf_gate
xt3 b11 sel sel3 sel3_b VDD VSS rodac_refbuf_gate
xt4 a12 sel sel4 sel4_b VDD VSS rodac_refbuf_gate
xt5 b13 sel sel5 sel5_b VDD VSS rodac_refbuf_gate
xt6 a14 sel sel6 sel6_b VDD VSS rodac_refbuf_gate
xt7 b15 sel sel7 sel7_b VDD VSS rodac_refbuf_gate

* idle gates on every other node
xda0 a0 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb0 b0 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda1 a1 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb1 b1 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda2 a2 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb2 b2 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda3 a3 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb3 b3 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda4 a4 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb4 b4 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda5 a5 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb5 b5 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda6 a6 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb6 b6 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda7 a7 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb7 b7 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb8 b8 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda9 a9 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb10 b10 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda11 a11 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb12 b12 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda13 a13 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb14 b14 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda15 a15 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda16 a16 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb16 b16 VSS VSS VDD VDD VSS rodac_refbuf_gate
xda17 a17 VSS VSS VDD VDD VSS rodac_refbuf_gate
xdb17 b17 VSS VSS VDD VDD VSS rodac_refbuf_gate

* output driver
xmo1p sel_b sel VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; light load on the shared node
xmo1n sel_b sel VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2p CKREF_D sel_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pfd clock pin and route
xmo2n CKREF_D sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* select
* the code is retimed when the falling reference edge has left the line, so no select moves while
* either edge is on its way through a tap
xr0 b17 DIT0 VDD VSS VSS VDD VDD dit0_r sky130_fd_sc_hd__dfrtn_1
xr1 b17 DIT1 VDD VSS VSS VDD VDD dit1_r sky130_fd_sc_hd__dfrtn_1
xr2 b17 DIT2 VDD VSS VSS VDD VDD dit2_r sky130_fd_sc_hd__dfrtn_1
xn0 dit0_r VSS VSS VDD VDD dit0_n sky130_fd_sc_hd__inv_1
xn1 dit1_r VSS VSS VDD VDD dit1_n sky130_fd_sc_hd__inv_1
xn2 dit2_r VSS VSS VDD VDD dit2_n sky130_fd_sc_hd__inv_1
xs0 dit0_n dit1_n dit2_n VSS VSS VDD VDD sel0_b sky130_fd_sc_hd__nand3_1
xs1 dit0_r dit1_n dit2_n VSS VSS VDD VDD sel1_b sky130_fd_sc_hd__nand3_1
xs2 dit0_n dit1_r dit2_n VSS VSS VDD VDD sel2_b sky130_fd_sc_hd__nand3_1
xs3 dit0_r dit1_r dit2_n VSS VSS VDD VDD sel3_b sky130_fd_sc_hd__nand3_1
xs4 dit0_n dit1_n dit2_r VSS VSS VDD VDD sel4_b sky130_fd_sc_hd__nand3_1
xs5 dit0_r dit1_n dit2_r VSS VSS VDD VDD sel5_b sky130_fd_sc_hd__nand3_1
xs6 dit0_n dit1_r dit2_r VSS VSS VDD VDD sel6_b sky130_fd_sc_hd__nand3_1
xs7 dit0_r dit1_r dit2_r VSS VSS VDD VDD sel7_b sky130_fd_sc_hd__nand3_1
xe0 sel0_b VSS VSS VDD VDD sel0 sky130_fd_sc_hd__inv_1
xe1 sel1_b VSS VSS VDD VDD sel1 sky130_fd_sc_hd__inv_1
xe2 sel2_b VSS VSS VDD VDD sel2 sky130_fd_sc_hd__inv_1
xe3 sel3_b VSS VSS VDD VDD sel3 sky130_fd_sc_hd__inv_1
xe4 sel4_b VSS VSS VDD VDD sel4 sky130_fd_sc_hd__inv_1
xe5 sel5_b VSS VSS VDD VDD sel5 sky130_fd_sc_hd__inv_1
xe6 sel6_b VSS VSS VDD VDD sel6 sky130_fd_sc_hd__inv_1
xe7 sel7_b VSS VSS VDD VDD sel7 sky130_fd_sc_hd__inv_1

* wire loads
cw_ref_in REF_IN VSS 2f
cw_sb sb VSS 1f
cw_dit0 DIT0 VSS 1f
cw_dit1 DIT1 VSS 1f
cw_dit2 DIT2 VSS 1f
cw_sel sel VSS 4f  ; joins the eight taps
cw_retime b17 VSS 3f
.ends
