.subckt rodac_bias_sink D G VSS
xm D G rs VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ four times the diode's units
xr1a rs rm VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5 $ negative temperature coefficient part, a tenth of the total; copies in parallel because the kit's resistors ignore mult
xr1b rs rm VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5
xr1c rs rm VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5
xr1d rs rm VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5
xr2a rm VSS VSS sky130_fd_pr__res_generic_nd w=0.42 l=100 $ positive temperature coefficient part, 29 kohm each
xr2b rm VSS VSS sky130_fd_pr__res_generic_nd w=0.42 l=100
xr2c rm VSS VSS sky130_fd_pr__res_generic_nd w=0.42 l=100
xr2d rm VSS VSS sky130_fd_pr__res_generic_nd w=0.42 l=100
cw_rs rs VSS 1f
.ends

.subckt rodac_bias_trickle D G S B
* eight lvt devices in series, as one 0.42/64 um device, the longest that the kit's bins give as one
xm1 n1 G S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2 n2 G n1 B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3 n3 G n2 B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 n4 G n3 B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm5 n5 G n4 B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6 n6 G n5 B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm7 n7 G n6 B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8 D G n7 B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt rodac_bias VPB VPC VNB VREF HOLD FAST VDD VSS
* beta multiplier
xp1 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 $ long for supply rejection and flicker, four of the dac's unit, so I_B per unit at a quarter of the noise
xp2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
xn1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 4 I_B
xn2 pb nb VSS rodac_bias_sink $ K = 4

* start-up leg
xs1 su VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA (longer bins fail the slow model check)
xs2 su nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the leg off once I_B flows
xs3 pb su nb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks both mirrors from the zero-current state, wide enough for the four-unit multiplier

* cascode gate
xc1 VPC VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the source's W/L keeps the sources saturated, so the cascode gate's own noise stays off the current

* swing reference
xv1 vs VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 VDD v1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5 $ two copies of the multiplier resistor, V_SW = 2 I_B R
xr4 v1 v2 VSS sky130_fd_pr__res_generic_nd w=0.42 l=100
xr5 v2 v3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5
xr6 v3 vs VSS sky130_fd_pr__res_generic_nd w=0.42 l=100
xrfv1 vs vm VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.5 $ 500 kohm in two parts and 4 pF to the supply take the reference's noise off the swing, which moves the frequency
xrfv2 vm VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=82.5 $ the part that the fast phase shorts, so the swing follows the multiplier as the dac current does
xcfv VREF VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45
cw_vs vs VSS 2f
cw_vref VREF VSS 2f

* output filters
xrfp1 pb pm VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.5 $ 500 kohm in two parts against 1 pF and the dac sources' own gate load take the multiplier's flicker off the dac and the swing
xrfp2 pm VPB VSS sky130_fd_pr__res_xhigh_po_0p35 l=82.5 $ the part that the fast phase shorts, leaving a sixteenth
xcfp VPB VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrfn nb VNB VSS sky130_fd_pr__res_xhigh_po_0p35 l=88
xcfn VNB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* start-up hold
xh1 x pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_B / 16 into 3 pF, so the hold ends 4 to 7 us after the multiplier starts
xh2 x su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cleared while the start-up leg is on, so the timer counts from the multiplier's start and not from the supply's
xch x VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xh3 HOLD x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against the crowbar current of the slow ramp on x
xh4 HOLD x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh5 holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh6 holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* copy of the multiplier's diode branch, which carries the dac gates during the hold so that the multiplier itself sees no load; same devices, drain and degeneration, so it stands at pb exactly
xrp pr pr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
xrn pr nb VSS rodac_bias_sink

* hold switches across the filters
xgp1 pr HOLD VPB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, because VPB carries some 60 pF and sits mid-rail where neither half conducts well
xgp2 pr holdb VPB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgn1 nb HOLD VNB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2 nb holdb VNB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgv1 vs HOLD VREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VREF sits near the supply, where the pmos carries it
xgv2 vs holdb VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast phase after the hold: the filters of VPB, VREF and the dac's VPF at a sixteenth of their
* resistance for 0.8 to 1.7 ms, so that they follow the multiplier, whose current keeps rising with a
* supply that ramps for up to 1 ms, within a few us instead of the filters' 30 to 45 us
xgq1 pm FAST VPB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm against the 31 kohm left in the filter
xgq2 pm fastb VPB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgq3 vm FAST VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VREF sits near the supply, where the pmos carries it
xgq4 vm fastb VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1 y1 pb VDD VDD rodac_bias_trickle $ four stacks of eight in series, as one 0.42/256 um device: some 8 nA into 10 pF, so y crosses the inverter 0.8 to 1.7 ms after the hold
xq2 y2 pb y1 VDD rodac_bias_trickle
xq3 y3 pb y2 VDD rodac_bias_trickle
xq4 y pb y3 VDD rodac_bias_trickle
xq11 y HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cleared through the hold, so the fast phase starts when the hold ends
xcq y VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF
xq12 FAST y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ FAST = y nor HOLD, long against the crowbar current of the slow ramp on y
xq13 fm y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq16 FAST HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off through the hold, which leaves pb behind the whole filter, so the start-up leg sees the load it was sized for
xq17 FAST HOLD fm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq14 fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq15 fastb FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_x x VSS 1f
cw_y y VSS 1f
.ends
