.subckt rodac_divm_inv a y VDD VSS wn=0.42 wp=0.84
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt rodac_divm_nand2 a b y VDD VSS wn=0.84 wp=0.84
xna y a s VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ two in series
xnb s b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt rodac_divm_nor2 a b y VDD VSS wn=0.42 wp=1.26
xna y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a s VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb s b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt rodac_divm_nor3 a b c y VDD VSS
xna y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select lines, minimum size
xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc y c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa y a s1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb s1 b s2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc s2 c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* y = not ((a1 or a2) and b1 and c1)
.subckt rodac_divm_oai211 a1 a2 b1 c1 y VDD VSS
xna1 y a1 s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ three in series, three times the unit
xna2 y a2 s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xnb s1 b1 s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xnc s2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xpa1 y a1 t VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ two in series on the token path
xpa2 t a2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xpb y b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y c1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* positive-edge TSPC flip-flop, qb = not d
.subckt rodac_divm_tspc d clk qb VDD VSS
xp1 p1s d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up, twice the pull-down
xp2 x clk p1s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 x d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 y clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a 1.5 GHz cycle
xn2 y x n2s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ y falls before the output latch droops
xn3 n2s clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 qb y VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output rise to match the stacked fall
xn4 qb clk n4s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 n4s y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_x x VSS 1f
cw_y y VSS 1f
.ends

.subckt rodac_divm CKV RESTART MS0 MS1 MS2 FB VDD VSS

* clock buffer
xck1 CKV ckvb VDD VSS rodac_divm_inv wn=0.42 wp=0.84 $ light load on the oscillator output
xck2 ckvb clk VDD VSS rodac_divm_inv wn=1.5 wp=3.0 $ eight TSPC and two kit flip-flops, about 60 fF
cw_ckv CKV VSS 2f
cw_ckvb ckvb VSS 1f
cw_clk clk VSS 9f

* restart synchronizer
* RESTART is asynchronous to CKV, so it passes two static flip-flops before any TSPC stage sees it.
* A TSPC stage has no regenerative node and would pass a metastable level on to the token ring.
xsync1 clk RESTART VSS VSS VDD VDD held sky130_fd_sc_hd__dfxtp_1 $ may go metastable, resolves within a CKV period
xsync2 clk held VSS VSS VDD VDD hold sky130_fd_sc_hd__dfxtp_2 $ twelve gate inputs and the route along the ring
cw_restart RESTART VSS 2f
cw_held held VSS 1f
cw_hold hold VSS 6f

* entry select
xms0 MS0 ms0b VDD VSS rodac_divm_inv $ static select
xms1 MS1 ms1b VDD VSS rodac_divm_inv
xsel2 MS2 ms1b ms0b sel2 VDD VSS rodac_divm_nor3
xsel3 MS2 ms1b MS0 sel3 VDD VSS rodac_divm_nor3
xsel4 MS2 MS1 ms0b sel4 VDD VSS rodac_divm_nor3
xsel5 MS2 MS1 MS0 sel5 VDD VSS rodac_divm_nor3
cw_ms0 MS0 VSS 2f
cw_ms1 MS1 VSS 2f
cw_ms2 MS2 VSS 3f
cw_sel2 sel2 VSS 2f
cw_sel3 sel3 VSS 2f
cw_sel4 sel4 VSS 2f
cw_sel5 sel5 VSS 2f

* token return
xret q8b q8 VDD VSS rodac_divm_inv wn=0.84 wp=1.68 $ five entry gates and the route back
cw_q8 q8 VSS 6f
xent1 MS2 q8 entb1 VDD VSS rodac_divm_nand2
xent2 sel2 q8 entb2 VDD VSS rodac_divm_nand2
xent3 sel3 q8 entb3 VDD VSS rodac_divm_nand2
xent4 sel4 q8 entb4 VDD VSS rodac_divm_nand2
xent5 sel5 q8 entb5 VDD VSS rodac_divm_nand2

* preload, the token sits in the entry stage while held
xpre1 MS2 hold preb1 VDD VSS rodac_divm_nand2
xpre2 sel2 hold preb2 VDD VSS rodac_divm_nand2
xpre3 sel3 hold preb3 VDD VSS rodac_divm_nand2
xpre4 sel4 hold preb4 VDD VSS rodac_divm_nand2
xpre5 sel5 hold preb5 VDD VSS rodac_divm_nand2

* stage inputs
xd1 entb1 preb1 d1 VDD VSS rodac_divm_nand2
xd2 hold q1b entb2 preb2 d2 VDD VSS rodac_divm_oai211
xd3 hold q2b entb3 preb3 d3 VDD VSS rodac_divm_oai211
xd4 hold q3b entb4 preb4 d4 VDD VSS rodac_divm_oai211
xd5 hold q4b entb5 preb5 d5 VDD VSS rodac_divm_oai211
xd6 hold q5b d6 VDD VSS rodac_divm_nor2
xd7 hold q6b d7 VDD VSS rodac_divm_nor2
xd8 hold q7b d8 VDD VSS rodac_divm_nor2

* token ring
xst1 d1 clk q1b VDD VSS rodac_divm_tspc
xst2 d2 clk q2b VDD VSS rodac_divm_tspc
xst3 d3 clk q3b VDD VSS rodac_divm_tspc
xst4 d4 clk q4b VDD VSS rodac_divm_tspc
xst5 d5 clk q5b VDD VSS rodac_divm_tspc
xst6 d6 clk q6b VDD VSS rodac_divm_tspc
xst7 d7 clk q7b VDD VSS rodac_divm_tspc
xst8 d8 clk q8b VDD VSS rodac_divm_tspc
cw_q1b q1b VSS 2f
cw_q2b q2b VSS 2f
cw_q3b q3b VSS 2f
cw_q4b q4b VSS 2f
cw_q5b q5b VSS 2f
cw_q6b q6b VSS 2f
cw_q7b q7b VSS 2f
cw_q8b q8b VSS 2f

* feedback output
* FB is taken from the seventh stage, a CKV period before the token returns to the entry stage. With
* the two synchronizer cycles this puts the first FB edge after release near the REF edge it is due at.
xfb q7b FB VDD VSS rodac_divm_inv wn=0.84 wp=1.68 $ PFD clock pin and its route
.ends
