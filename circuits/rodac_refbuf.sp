* rodac reference buffer and dither delay

* replica of the t2d linear stage with its reset devices, load and snapshot input
.subckt rodac_refbuf_stage IN OUT VDD VSS PU PD
xmp OUT IN PU VDD sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78  ; t2d stage sizes
xmn OUT IN PD VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmset OUT VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset devices, off
xmclr OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfall VSS OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; linear-stage load
xmrise VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp sp OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; snapshot input, tracking
xmspc x VSS sp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsnc x VDD sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn sn OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_out OUT VSS 1f
.ends

* switched loads
* each mos capacitor is cut off by raising (nmos) or lowering (pmos) its source and drain. a rising node
* carries an nmos and a falling node a pmos, so each load is inverted only once its node has passed the
* threshold and, like the next stage, waits longer for it at the slow cold corner. the opposite
* polarities fall 10% behind d0 at ss, 1.71 V and -40 C
.subckt rodac_refbuf_rise NODE ON ON_B VDD VSS w=2.53
xmn ON_B NODE ON_B VSS sky130_fd_pr__nfet_01v8 w={w} l=0.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}  ; a rise and a fall unit give d0/4
* the control is bypassed beside the load, so the channel charge does not wait for its driver
xmb VDD ON_B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; over ten times the load's channel
.ends

.subckt rodac_refbuf_fall NODE ON ON_B VDD VSS w=1.47
xmp ON NODE ON VDD sky130_fd_pr__pfet_01v8 w={w} l=0.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xmb VSS ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; over ten times the load's channel
.ends

.subckt rodac_refbuf REF_IN DIT0 DIT1 CKREF CKREF_D VDD VSS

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

* dither delay
* falling nodes pull down through a footer and rising nodes pull up through a header, as in the t2d
* chain. every loaded node carries one load unit, since a node's delay grows less than linearly with
* its load, and the lsb and msb each load rising and falling nodes alike, so each step follows the mean
* of the t2d's rise and fall delays
xs0 CKREF s0 VDD VSS VDD vssv rodac_refbuf_stage
xs1 s0 s1 VDD VSS vddv VSS rodac_refbuf_stage
xs2 s1 s2 VDD VSS VDD vssv rodac_refbuf_stage
xs3 s2 s3 VDD VSS vddv VSS rodac_refbuf_stage
xs4 s3 s4 VDD VSS VDD vssv rodac_refbuf_stage
xs5 s4 s5 VDD VSS vddv VSS rodac_refbuf_stage
xs6 s5 s6 VDD VSS VDD vssv rodac_refbuf_stage
xs7 s6 s7 VDD VSS vddv VSS rodac_refbuf_stage
xmfooter vssv VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8  ; t2d footer and header
xmheader vddv VSS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xl0a s1 dit0_p dit0_n VDD VSS rodac_refbuf_rise
xl0b s2 dit0_p dit0_n VDD VSS rodac_refbuf_fall
xl1a s3 dit1_p dit1_n VDD VSS rodac_refbuf_rise
xl1b s4 dit1_p dit1_n VDD VSS rodac_refbuf_fall
xl1c s5 dit1_p dit1_n VDD VSS rodac_refbuf_rise
xl1d s6 dit1_p dit1_n VDD VSS rodac_refbuf_fall

* output driver
xmo1p s8 s7 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1n s8 s7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2p CKREF_D s8 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pfd clock pin and route
xmo2n CKREF_D s8 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load controls
* the code is retimed on the falling reference edge, so no load moves while an edge is in the chain
xr0 CKREF DIT0 VDD VSS VSS VDD VDD dit0_r sky130_fd_sc_hd__dfrtn_1
xr1 CKREF DIT1 VDD VSS VSS VDD VDD dit1_r sky130_fd_sc_hd__dfrtn_1
xc0n dit0_r VSS VSS VDD VDD dit0_n sky130_fd_sc_hd__inv_4  ; settles the bypass within 2 ns
xc0p dit0_n VSS VSS VDD VDD dit0_p sky130_fd_sc_hd__inv_4
xc1n dit1_r VSS VSS VDD VDD dit1_n sky130_fd_sc_hd__inv_8  ; twice the loads of the lsb
xc1p dit1_n VSS VSS VDD VDD dit1_p sky130_fd_sc_hd__inv_8

* wire loads
cw_ref_in REF_IN VSS 2f
cw_sb sb VSS 1f
cw_dit0 DIT0 VSS 1f
cw_dit1 DIT1 VSS 1f
cw_vssv vssv VSS 6f
cw_vddv vddv VSS 6f
cw_dit0_n dit0_n VSS 2f
cw_dit0_p dit0_p VSS 2f
cw_dit1_n dit1_n VSS 4f
cw_dit1_p dit1_p VSS 4f
.ends
