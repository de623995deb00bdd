* one delay stage
* odd stages fall and even stages rise as the edge passes. PU and PD are the shared header and footer on
* the side that the stage switches with, so the reset device on the other side never fights the stage.
* fall and rise are gate areas in um2 of the load on each polarity, up and down the reset widths
.subckt rodac_t2d_stage IN OUT VDD VSS PU PD SET CLR fall=0.063 rise=0.063 up=0.42 down=0.42
xmp OUT IN PU VDD sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78  ; d0 near 30 ps at tt
xmn OUT IN PD VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98  ; equal rise and fall
xmset OUT SET VDD VDD sky130_fd_pr__pfet_01v8 w={up} l=0.15 ad={0.29*up} as={0.29*up} pd={2*up+0.58} ps={2*up+0.58}
xmclr OUT CLR VSS VSS sky130_fd_pr__nfet_01v8 w={down} l=0.15 ad={0.29*down} as={0.29*down} pd={2*down+0.58} ps={2*down+0.58}

* load, inverted while the node leaves its idle level
xmfall VSS OUT VSS VSS sky130_fd_pr__nfet_01v8 w={max(fall,0.42)} l={fall<0.42 ? max(fall/0.42,0.15) : 1}
+ ad={0.29*max(fall,0.42)} as={0.29*max(fall,0.42)} pd={2*max(fall,0.42)+0.58} ps={2*max(fall,0.42)+0.58}
xmrise VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 w={max(rise,0.42)} l={rise<0.42 ? max(rise/0.42,0.15) : 1}
+ ad={0.29*max(rise,0.42)} as={0.29*max(rise,0.42)} pd={2*max(rise,0.42)+0.58} ps={2*max(rise,0.42)+0.58}

cw_out OUT VSS 1f
.ends

* stage snapshot, a clocked inverter closed by both freeze phases
.subckt rodac_t2d_snapshot IN X FREEZE FREEZE_B VDD VSS
xmp up IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; equal rise and fall, light load on the chain
xmpc X FREEZE up VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc X FREEZE_B down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn down IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* output register, written while WRITE is high and held by a clocked keeper otherwise
.subckt rodac_t2d_register D Q WRITE WRITE_B VDD VSS
xmwp wp D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; light load on the snapshot
xmwpc y WRITE_B wp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwnc y WRITE wn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn wn D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop Q y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives a buf_2 input
xmon Q y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the keeper is off while writing, so the write never fights it
xmkp kp Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkpc y WRITE kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmknc y WRITE_B kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn kn Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt rodac_t2d UP DN CKV CAL CKREF RST_N T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 SIGN VDD VSS

* calibration request
* cal is taken on the falling reference edge, so the mask is steady across the rising edge that starts
* the pfd. the mask is cleared by the chip reset, because at ss it can power up set and drop a measurement
xmask CKREF CAL RST_N VSS VSS VDD VDD cal_mask sky130_fd_sc_hd__dfrtn_1
xpass cal_mask VSS VSS VDD VDD pass sky130_fd_sc_hd__inv_1
xcalgo CKREF cal_mask cap_pb VSS VSS VDD VDD cal_go sky130_fd_sc_hd__dfrtp_1

* one dco period
* the first flop resolves cal_go against ckv, so start and stop come from consecutive ckv edges
xsync CKV cal_go cal_go VSS VSS VDD VDD cal_sync sky130_fd_sc_hd__dfrtp_1
xcstart CKV cal_sync cal_go VSS VSS VDD VDD cal_start sky130_fd_sc_hd__dfrtp_1
xcstop CKV cal_start cal_go VSS VSS VDD VDD cal_stop sky130_fd_sc_hd__dfrtp_1

* edge select
* each edge holds itself until the chain reset begins, so the arbiter, the start and the stop stay put
* through the capture however soon the pfd resets
xedgeup UP pass edge_up en cal_start VSS VSS VDD VDD edge_up sky130_fd_sc_hd__a221o_4
xedgedn DN pass edge_dn en cal_stop VSS VSS VDD VDD edge_dn sky130_fd_sc_hd__a221o_4

* first and second edge
* each series stack is split into both input orders, so a REF-first and an FB-first measurement see the
* same gate delays
xmanyp1 any_a edge_up VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; half of each stack, both orders
xmanyp2 any_b edge_dn any_a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmanyp3 any_c edge_dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmanyp4 any_b edge_up any_c VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmanyn1 any_b edge_up VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmanyn2 any_b edge_dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xany any_b VSS VSS VDD VDD any sky130_fd_sc_hd__inv_1
xmbothn1 both_a edge_up VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbothn2 both_b edge_dn both_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbothn3 both_c edge_dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbothn4 both_b edge_up both_c VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbothp1 both_b edge_up VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbothp2 both_b edge_dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboth both_b VSS VSS VDD VDD both sky130_fd_sc_hd__inv_1

* sign arbiter
xwonup edge_up won_dn VSS VSS VDD VDD won_up sky130_fd_sc_hd__nand2_4
xwondn edge_dn won_up VSS VSS VDD VDD won_dn sky130_fd_sc_hd__nand2_4
xmbalp VDD won_up VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; matches the sign snapshot on won_dn
xmbaln VSS won_up VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first edge
* the start is taken from the arbiter, so exactly one input of this gate switches whatever the interval.
* its stack is split into both orders, so either winner sees the same delay
xmfirstp1 first won_up VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfirstp2 first won_dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfirstn1 first_a won_up VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfirstn2 first won_dn first_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfirstn3 first_c won_dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfirstn4 first won_up first_c VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* start path
* built from the gates of the stop path to the snapshots, so the offset between the two tracks the corner
xstart1 first VSS VSS VSS VDD VDD start1 sky130_fd_sc_hd__nor2_1
xstart2 start1 VSS VSS VSS VDD VDD start2 sky130_fd_sc_hd__nor2_1
xstart3 start2 VSS VSS VDD VDD start3 sky130_fd_sc_hd__buf_4
xmsa1p start4 start3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as the freeze phase generator
xmsa1n start4 start3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa2p n0 start4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; as the freeze driver
xmsa2n n0 start4 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtrim VSS start4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.97 l=1 ad=0.5713 as=0.5713 pd=4.52 ps=4.52  ; sets t1 equal to d0

* delay chain
* stages 1 to 8 carry no load of their own. from stage 9 on, each load grows so that the stage delay
* rises by 1.14, and each reset device grows with it so that every node clears in about the same time
xs1 n0 n1 VDD VSS VDD vssv en VSS rodac_t2d_stage up=0.42
xs2 n1 n2 VDD VSS vddv VSS VDD en_b rodac_t2d_stage down=0.42
xs3 n2 n3 VDD VSS VDD vssv en VSS rodac_t2d_stage up=0.44
xs4 n3 n4 VDD VSS vddv VSS VDD en_b rodac_t2d_stage down=0.42
xs5 n4 n5 VDD VSS VDD vssv en VSS rodac_t2d_stage up=0.57
xs6 n5 n6 VDD VSS vddv VSS VDD en_b rodac_t2d_stage down=0.42
xs7 n6 n7 VDD VSS VDD vssv en VSS rodac_t2d_stage up=0.74
xs8 n7 n8 VDD VSS vddv VSS VDD en_b rodac_t2d_stage down=0.42
xs9 n8 n9 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=0.748 up=0.96
xs10 n9 n10 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=1.296 down=0.55
xs11 n10 n11 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=2.334 up=1.24
xs12 n11 n12 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=2.967 down=0.71
xs13 n12 n13 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=4.451 up=1.62
xs14 n13 n14 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=5.114 down=0.92
xs15 n14 n15 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=7.233 up=2.1
xs16 n15 n16 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=7.865 down=1.2
xs17 n16 n17 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=10.87 up=2.73
xs18 n17 n18 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=11.42 down=1.55
xs19 n18 n19 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=15.57 up=3.55
xs20 n19 n20 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=16.01 down=2.02
xs21 n20 n21 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=21.69 up=4.61
xs22 n21 n22 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=21.98 down=2.63
xs23 n22 n23 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=29.74 up=6
xs24 n23 n24 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=29.73 down=3.42
xs25 n24 n25 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=40.19 up=7.79
xs26 n25 n26 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=39.8 down=4.44
xs27 n26 n27 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=53.78 up=10.13
xs28 n27 n28 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=52.86 down=5.77
xs29 n28 n29 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=71.46 up=13.16
xs30 n29 n30 VDD VSS vddv VSS VDD en_b rodac_t2d_stage rise=69.85 down=7.5
xs31 n30 n31 VDD VSS VDD vssv en VSS rodac_t2d_stage fall=94.94 up=17.1
xmfooter vssv en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8  ; one stage switches at a time
xmheader vddv en_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xend n31 VSS VSS VDD VDD chain_end sky130_fd_sc_hd__inv_1

* reset monitor
* every measurement discharges this node once stage 2 has passed. its reset device is weaker for its load
* than that of any stage, so it is the last node to come back and shows that the whole chain is reset
xmmond monitor n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmonr monitor en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 95 fF/um against 60 at most in the chain
xmmonc VSS monitor VSS VSS sky130_fd_pr__nfet_01v8 w=4.7 l=1 ad=1.363 as=1.363 pd=10.98 ps=10.98  ; 40 fF
xsettling monitor VSS VSS VDD VDD settling sky130_fd_sc_hd__inv_1

* stage snapshots
xf1 n1 x1 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf2 n2 x2 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf3 n3 x3 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf4 n4 x4 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf5 n5 x5 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf6 n6 x6 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf7 n7 x7 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf8 n8 x8 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf9 n9 x9 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf10 n10 x10 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf11 n11 x11 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf12 n12 x12 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf13 n13 x13 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf14 n14 x14 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf15 n15 x15 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf16 n16 x16 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf17 n17 x17 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf18 n18 x18 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf19 n19 x19 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf20 n20 x20 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf21 n21 x21 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf22 n22 x22 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf23 n23 x23 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf24 n24 x24 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf25 n25 x25 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf26 n26 x26 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf27 n27 x27 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf28 n28 x28 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf29 n29 x29 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf30 n30 x30 freeze freeze_b VDD VSS rodac_t2d_snapshot
xf31 n31 x31 freeze freeze_b VDD VSS rodac_t2d_snapshot
xfs won_dn xs freeze freeze_b VDD VSS rodac_t2d_snapshot

* stop
* done is set by the second edge, or by the chain end when no second edge comes. it is cleared once the
* chain reset has been asserted after the capture and the arbiter, the chain end and the reset monitor are
* seen back at their idle levels
xstop both chain_end VSS VSS VDD VDD stop sky130_fd_sc_hd__or2_1
xset stop done VSS VSS VDD VDD done_b sky130_fd_sc_hd__nor2_1
xclear rearm done_b VSS VSS VDD VDD done sky130_fd_sc_hd__nor2_1

* the arbiter is watched through its own nand, so the re-arm does not wait for the trimmed start path to
* fall. that path is idle again long before the chain reset ends. the latest input is on the pin next to
* the output
xpending won_up won_dn VSS VSS VDD VDD pending sky130_fd_sc_hd__nand2_1  ; same load on both arbiter sides
xrearm chain_end settling en pending VSS VSS VDD VDD rearm sky130_fd_sc_hd__nor4_1

* freeze phases
* the always-on pass gate stands in for an inverter delay, so both phases switch together
xdone done VSS VSS VDD VDD done_d sky130_fd_sc_hd__buf_4
xmfa1p fa done_d VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; edges within one stage delay
xmfa1n fa done_d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfa2p freeze fa VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 32 snapshot gates
xmfa2n freeze fa VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfbp fb VSS done_d VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfbn fb VDD done_d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfb2p freeze_b fb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfb2n freeze_b fb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmskew VSS fb VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  ; holds freeze_b back so both snapshot sides close together

* capture
* the write pulse opens with the freeze phases and closes eight and2 delays later. every gate of the
* delay is also cleared by done, so the window is ready again as soon as done falls, however soon the
* next stop comes
xdonel done_d VSS VSS VDD VDD done_l sky130_fd_sc_hd__buf_2
xlate1 done_d done_l VSS VSS VDD VDD late1 sky130_fd_sc_hd__and2_1
xlate2 late1 done_l VSS VSS VDD VDD late2 sky130_fd_sc_hd__and2_1
xlate3 late2 done_l VSS VSS VDD VDD late3 sky130_fd_sc_hd__and2_1
xlate4 late3 done_l VSS VSS VDD VDD late4 sky130_fd_sc_hd__and2_1
xlate5 late4 done_l VSS VSS VDD VDD late5 sky130_fd_sc_hd__and2_1
xlate6 late5 done_l VSS VSS VDD VDD late6 sky130_fd_sc_hd__and2_1
xlate7 late6 done_l VSS VSS VDD VDD late7 sky130_fd_sc_hd__and2_1
xlate8 late7 done_l VSS VSS VDD VDD cap_late sky130_fd_sc_hd__and2_1
xwindow cap_late done_d VSS VSS VDD VDD cap_win sky130_fd_sc_hd__and2b_1
xcapp cap_win VSS VSS VDD VDD cap_p sky130_fd_sc_hd__buf_8
xcappb cap_win VSS VSS VDD VDD cap_pb sky130_fd_sc_hd__clkinv_4

* chain reset
* starts when the write pulse has fallen, so the chain is reset only after the capture, and ends as soon
* as done is cleared
xhold cap_p cap_late done_d VSS VSS VDD VDD hold sky130_fd_sc_hd__and3b_4
xen hold VSS VSS VDD VDD en sky130_fd_sc_hd__inv_8  ; footer and odd reset gates
xenb hold VSS VSS VDD VDD en_b sky130_fd_sc_hd__buf_8  ; header and even reset gates

* output registers
* even stages rise as the edge passes, so their bits take one more inversion
xr1 x1 T0 cap_p cap_pb VDD VSS rodac_t2d_register
xr2 x2 o2 cap_p cap_pb VDD VSS rodac_t2d_register
xi2 o2 VSS VSS VDD VDD T1 sky130_fd_sc_hd__inv_1
xr3 x3 T2 cap_p cap_pb VDD VSS rodac_t2d_register
xr4 x4 o4 cap_p cap_pb VDD VSS rodac_t2d_register
xi4 o4 VSS VSS VDD VDD T3 sky130_fd_sc_hd__inv_1
xr5 x5 T4 cap_p cap_pb VDD VSS rodac_t2d_register
xr6 x6 o6 cap_p cap_pb VDD VSS rodac_t2d_register
xi6 o6 VSS VSS VDD VDD T5 sky130_fd_sc_hd__inv_1
xr7 x7 T6 cap_p cap_pb VDD VSS rodac_t2d_register
xr8 x8 o8 cap_p cap_pb VDD VSS rodac_t2d_register
xi8 o8 VSS VSS VDD VDD T7 sky130_fd_sc_hd__inv_1
xr9 x9 T8 cap_p cap_pb VDD VSS rodac_t2d_register
xr10 x10 o10 cap_p cap_pb VDD VSS rodac_t2d_register
xi10 o10 VSS VSS VDD VDD T9 sky130_fd_sc_hd__inv_1
xr11 x11 T10 cap_p cap_pb VDD VSS rodac_t2d_register
xr12 x12 o12 cap_p cap_pb VDD VSS rodac_t2d_register
xi12 o12 VSS VSS VDD VDD T11 sky130_fd_sc_hd__inv_1
xr13 x13 T12 cap_p cap_pb VDD VSS rodac_t2d_register
xr14 x14 o14 cap_p cap_pb VDD VSS rodac_t2d_register
xi14 o14 VSS VSS VDD VDD T13 sky130_fd_sc_hd__inv_1
xr15 x15 T14 cap_p cap_pb VDD VSS rodac_t2d_register
xr16 x16 o16 cap_p cap_pb VDD VSS rodac_t2d_register
xi16 o16 VSS VSS VDD VDD T15 sky130_fd_sc_hd__inv_1
xr17 x17 T16 cap_p cap_pb VDD VSS rodac_t2d_register
xr18 x18 o18 cap_p cap_pb VDD VSS rodac_t2d_register
xi18 o18 VSS VSS VDD VDD T17 sky130_fd_sc_hd__inv_1
xr19 x19 T18 cap_p cap_pb VDD VSS rodac_t2d_register
xr20 x20 o20 cap_p cap_pb VDD VSS rodac_t2d_register
xi20 o20 VSS VSS VDD VDD T19 sky130_fd_sc_hd__inv_1
xr21 x21 T20 cap_p cap_pb VDD VSS rodac_t2d_register
xr22 x22 o22 cap_p cap_pb VDD VSS rodac_t2d_register
xi22 o22 VSS VSS VDD VDD T21 sky130_fd_sc_hd__inv_1
xr23 x23 T22 cap_p cap_pb VDD VSS rodac_t2d_register
xr24 x24 o24 cap_p cap_pb VDD VSS rodac_t2d_register
xi24 o24 VSS VSS VDD VDD T23 sky130_fd_sc_hd__inv_1
xr25 x25 T24 cap_p cap_pb VDD VSS rodac_t2d_register
xr26 x26 o26 cap_p cap_pb VDD VSS rodac_t2d_register
xi26 o26 VSS VSS VDD VDD T25 sky130_fd_sc_hd__inv_1
xr27 x27 T26 cap_p cap_pb VDD VSS rodac_t2d_register
xr28 x28 o28 cap_p cap_pb VDD VSS rodac_t2d_register
xi28 o28 VSS VSS VDD VDD T27 sky130_fd_sc_hd__inv_1
xr29 x29 T28 cap_p cap_pb VDD VSS rodac_t2d_register
xr30 x30 o30 cap_p cap_pb VDD VSS rodac_t2d_register
xi30 o30 VSS VSS VDD VDD T29 sky130_fd_sc_hd__inv_1
xr31 x31 T30 cap_p cap_pb VDD VSS rodac_t2d_register
xrs xs os cap_p cap_pb VDD VSS rodac_t2d_register
xis os VSS VSS VDD VDD SIGN sky130_fd_sc_hd__inv_1

* wire loads
cw_cal_mask cal_mask VSS 1f
cw_pass pass VSS 2f
cw_cal_go cal_go VSS 3f
cw_cal_sync cal_sync VSS 1f
cw_cal_start cal_start VSS 2f
cw_cal_stop cal_stop VSS 2f
cw_edge_up edge_up VSS 3f
cw_edge_dn edge_dn VSS 3f
cw_any any VSS 3f
cw_both both VSS 1f
cw_won_up won_up VSS 1f
cw_won_dn won_dn VSS 1f
cw_n0 n0 VSS 1f
cw_first first VSS 1f
cw_start1 start1 VSS 1f
cw_start2 start2 VSS 1f
cw_start3 start3 VSS 1f
cw_start4 start4 VSS 1f
cw_stop stop VSS 1f
cw_done done VSS 1f
cw_done_b done_b VSS 1f
cw_done_d done_d VSS 2f
cw_done_l done_l VSS 4f
cw_rearm rearm VSS 1f
cw_pending pending VSS 1f
cw_monitor monitor VSS 1f
cw_settling settling VSS 1f
cw_chain_end chain_end VSS 4f
cw_freeze freeze VSS 16f
cw_freeze_b freeze_b VSS 16f
cw_cap_win cap_win VSS 2f
cw_cap_late cap_late VSS 2f
cw_cap_p cap_p VSS 16f
cw_cap_pb cap_pb VSS 16f
cw_hold hold VSS 1f
cw_en en VSS 16f
cw_en_b en_b VSS 16f
cw_vssv vssv VSS 16f
cw_vddv vddv VSS 16f
.ends
