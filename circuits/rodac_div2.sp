.subckt rodac_div2_inv a y VDD VSS wn=0.42 wp=0.84
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* positive-edge TSPC flip-flop, qb = not d
.subckt rodac_div2_tspc d clk qb VDD VSS
xp1 p1s d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up, twice the pull-down
xp2 x clk p1s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 x d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 y clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half an 800 MHz cycle
xn2 y x n2s VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output latch from drooping
xn3 n2s clk VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 qb y VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ output rise matched to the stacked fall
xn4 qb clk n4s VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 n4s y VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_x x VSS 1f
cw_y y VSS 1f
.ends

.subckt rodac_div2 CKV CKOUT CKD VDD VSS

* clock buffer
xck1 CKV ckvb VDD VSS rodac_div2_inv wn=0.42 wp=0.84 $ light load on the oscillator output
xck2 ckvb clk VDD VSS rodac_div2_inv wn=0.84 wp=1.68 $ one flip-flop clock
cw_ckv CKV VSS 2f
cw_ckvb ckvb VSS 1f
cw_clk clk VSS 2f

* toggle flip-flop
xtog qb clk qb VDD VSS rodac_div2_tspc
cw_qb qb VSS 1f

* output buffer
* The flip-flop output rises through two stages and falls through one, about 35 ps apart, which
* goes straight into the duty cycle. The buffer takes it out with a weak first pull-up and a strong
* last pull-down.
xo1 qb oa VDD VSS rodac_div2_inv wn=1.0 wp=1.6 $ weak pull-up offsets the slow flip-flop rise
xo2 oa ob VDD VSS rodac_div2_inv wn=2.4 wp=4.8 $ taper of about three
xo3 ob CKOUT VDD VSS rodac_div2_inv wn=7.2 wp=12.0 $ 200 fF, strong pull-down trims the duty cycle
cw_oa oa VSS 1f
cw_ob ob VSS 1f

* copy for divide-by-L
xd1 oa CKD VDD VSS rodac_div2_inv wn=1.0 wp=2.0 $ divide-by-L input and its route
.ends
