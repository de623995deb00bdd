.subckt rodac_divl_inv a y VDD VSS wn=0.42 wp=0.84
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt rodac_divl_nand2 a b y VDD VSS
xna y a s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xnb s b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt rodac_divl_nor2 a b y VDD VSS
xna y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size
xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa y a s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb s b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* positive-edge TSPC flip-flop, qb = not d
.subckt rodac_divl_tspc d clk qb VDD VSS
xp1 p1s d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up, twice the pull-down
xp2 x clk p1s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 x d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 y clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a 400 MHz cycle
xn2 y x n2s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast evaluation keeps the output latch from drooping
xn3 n2s clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 qb y VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output rise matched to the stacked fall
xn4 qb clk n4s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 n4s y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_x x VSS 1f
cw_y y VSS 1f
.ends

.subckt rodac_divl CKD LS0 LS1 ADC_EN CKADC VDD VSS

* input buffer
xck1 CKD ckdb VDD VSS rodac_divl_inv wn=0.42 wp=0.84 $ light load on the divide-by-2 copy
xck2 ckdb c1 VDD VSS rodac_divl_inv wn=0.84 wp=1.68 $ first stage clock and the mux
cw_ckd CKD VSS 1f
cw_ckdb ckdb VSS 1f
cw_c1 c1 VSS 2f

* ripple divide-by-2 stages
xdv1 q1b c1 q1b VDD VSS rodac_divl_tspc
xc2 q1b c2 VDD VSS rodac_divl_inv wn=0.6 wp=1.2 $ second stage clock and the mux
xdv2 q2b c2 q2b VDD VSS rodac_divl_tspc
xc4 q2b c4 VDD VSS rodac_divl_inv wn=0.6 wp=1.2
xdv3 q3b c4 q3b VDD VSS rodac_divl_tspc
xc8 q3b c8 VDD VSS rodac_divl_inv $ mux input only
cw_q1b q1b VSS 1f
cw_q2b q2b VSS 1f
cw_q3b q3b VSS 1f
cw_c2 c2 VSS 2f
cw_c4 c4 VSS 2f
cw_c8 c8 VSS 2f

* select decode
xls0 LS0 ls0b VDD VSS rodac_divl_inv $ static select
xls1 LS1 ls1b VDD VSS rodac_divl_inv
xs0 LS1 LS0 s0 VDD VSS rodac_divl_nor2
xs1 LS1 ls0b s1 VDD VSS rodac_divl_nor2
xs2 ls1b LS0 s2 VDD VSS rodac_divl_nor2
xs3 ls1b ls0b s3 VDD VSS rodac_divl_nor2
cw_ls0 LS0 VSS 2f
cw_ls1 LS1 VSS 2f
cw_ls0b ls0b VSS 1f
cw_ls1b ls1b VSS 1f
cw_s0 s0 VSS 1f
cw_s1 s1 VSS 1f
cw_s2 s2 VSS 1f
cw_s3 s3 VSS 1f

* 4:1 mux
xmx0 s0 c1 mb0 VDD VSS rodac_divl_nand2
xmx1 s1 c2 mb1 VDD VSS rodac_divl_nand2
xmx2 s2 c4 mb2 VDD VSS rodac_divl_nand2
xmx3 s3 c8 mb3 VDD VSS rodac_divl_nand2
xmxna mclk mb0 mxs1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series
xmxnb mxs1 mb1 mxs2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmxnc mxs2 mb2 mxs3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmxnd mxs3 mb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmxpa mclk mb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock gate and two flip-flop clocks
xmxpb mclk mb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmxpc mclk mb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmxpd mclk mb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_mb0 mb0 VSS 1f
cw_mb1 mb1 VSS 1f
cw_mb2 mb2 VSS 1f
cw_mb3 mb3 VSS 1f
cw_mclk mclk VSS 3f

* enable retiming and clock gate
* The enable is retimed on falling mux edges, so the gate latch gets half a cycle of setup and
* passes whole pulses only.
xen1 mclk ADC_EN VDD VSS VSS VDD VDD en1 sky130_fd_sc_hd__dfrtn_1 $ may go metastable
xen2 mclk en1 VDD VSS VSS VDD VDD en2 sky130_fd_sc_hd__dfrtn_1 $ resolves the first stage
xgate mclk en2 VSS VSS VDD VDD gclk sky130_fd_sc_hd__dlclkp_1
cw_adc_en ADC_EN VSS 2f
cw_en1 en1 VSS 1f
cw_en2 en2 VSS 1f
cw_gclk gclk VSS 1f

* output buffer
xo1 gclk oa VDD VSS rodac_divl_inv wn=1.5 wp=3.0 $ taper of about five from the gate cell
xo2 oa CKADC VDD VSS rodac_divl_inv wn=6.0 wp=12.0 $ 200 fF in about 60 ps
cw_oa oa VSS 1f
.ends
