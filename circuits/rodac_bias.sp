.subckt rodac_bias VPB VPC VNB VREF VDD VSS
* beta multiplier
xp1 VNB VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for supply rejection, same unit as the dac sources
xp2 VPB VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 VNB VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink of I_B
xn2 VPB VNB rs VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ K = 4
xr1 rs rm VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5 $ negative temperature coefficient part, a tenth of the total
xr2 rm VSS VSS sky130_fd_pr__res_generic_nd w=0.42 l=100 $ positive temperature coefficient part, 29 kohm
cw_rs rs VSS 1f

* start-up leg
xs1 su VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA (longer bins fail the slow model check)
xs2 su VNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the leg off once I_B flows
xs3 VPB su VNB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kicks both mirrors from the zero-current state

* cascode gate
xc1 VPC VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the source unit, sources keep about 0.2 V over saturation and the cells reach 0.9 V at 1.71 V

* swing reference
xv1 VREF VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 VDD v1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5 $ two copies of the multiplier resistor, V_SW = 2 I_B R
xr4 v1 v2 VSS sky130_fd_pr__res_generic_nd w=0.42 l=100
xr5 v2 v3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5
xr6 v3 VREF VSS sky130_fd_pr__res_generic_nd w=0.42 l=100
cw_vref VREF VSS 2f
.ends
