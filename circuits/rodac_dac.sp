.subckt rodac_dac_cell ON VG VPC IOUT DUMP VDD VSS ws=16 ls=8 ms=1 wc=4 wo=1
xs s VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w={ws} l={ls} ad={ws*0.29} as={ws*0.29} pd={2*ws+0.58} ps={2*ws+0.58} m={ms} $ long for matching and low flicker
xc c VPC s VDD sky130_fd_pr__pfet_01v8_lvt w={wc} l=0.5 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xo IOUT onb c VDD sky130_fd_pr__pfet_01v8_lvt w={wo} l=0.35 ad={wo*0.29} as={wo*0.29} pd={2*wo+0.58} ps={2*wo+0.58} $ pmos to the ring, so the current node can rise to the cascode's own limit
xd DUMP ON c VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the dump node while ON is low
xn onb ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp onb ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_c c VSS 1f
.ends

.subckt rodac_dac B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 FB0 FB1 FB2 FB3 FB4 VPB VPC IOUT HOLD FAST VDD VSS
* fine gate bias
xf1 fr VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 $ 2 I_B, enough to slew VPF inside the hold
xf2 fr fr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xf3 pf fr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ 2 I_B
xf4 pf pf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1632 $ 1632 fine units at 2 I_B, the density of 102 at I_B / 8, set the fine full scale to 1.3 band cells in weak inversion
xrf1 pf pfm VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.5 $ 500 kohm in two parts and 1 pF take the reference's flicker off the fine cells
xrf2 pfm VPF VSS sky130_fd_pr__res_xhigh_po_0p35 l=82.5 $ the part that the bias's fast phase shorts, as for VPB
xgq1 pfm FAST VPF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgq2 pfm fastb VPF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgq3 fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgq4 fastb FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcf VPF VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xgf1 pf HOLD VPF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hold switch across the filter, so the diode charges VPF directly after power-up
xgf2 pf holdb VPF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgi1 holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgi2 holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_pf pf VSS 1f
cw_pfm pfm VSS 1f
cw_vpf VPF VSS 3f
cw_fr fr VSS 1f

* fine dump node, held near the current node so that a fine cell's cascode drain moves little when it switches
xdp dump VPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 $ a band cell's current keeps the sink biased with every fine cell on
xdn dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
cw_dump dump VSS 5f

* base current, always on
xbase VDD VPB VPC IOUT VSS VDD VSS rodac_dac_cell ws=14.4 ms=8 wc=28.8 wo=8 $ 1.8 band cells

* band cells, four bias units each, so the dac carries a ring stage's current and its white noise weighs less
xc0 B0 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc1 B1 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc2 B2 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc3 B3 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc4 B4 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc5 B5 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc6 B6 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc7 B7 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc8 B8 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc9 B9 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc10 B10 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc11 B11 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc12 B12 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc13 B13 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4
xc14 B14 VPB VPC IOUT VSS VDD VSS rodac_dac_cell ms=4 wc=16 wo=4

* fine thermometer cells, 32 I_u each
xt0 F0 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt1 F1 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt2 F2 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt3 F3 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt4 F4 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt5 F5 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt6 F6 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt7 F7 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt8 F8 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt9 F9 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt10 F10 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt11 F11 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt12 F12 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt13 F13 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt14 F14 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt15 F15 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt16 F16 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt17 F17 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt18 F18 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt19 F19 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt20 F20 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt21 F21 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt22 F22 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt23 F23 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt24 F24 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt25 F25 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt26 F26 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt27 F27 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt28 F28 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt29 F29 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68
xt30 F30 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=128 wc=1.68 wo=1.68

* fine binary cells
xu0 FB0 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=4 wc=1.68 wo=1.68
xu1 FB1 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=8 wc=1.68 wo=1.68
xu2 FB2 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=16 wc=1.68 wo=1.68
xu3 FB3 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=32 wc=1.68 wo=1.68
xu4 FB4 VPF VPC IOUT dump VDD VSS rodac_dac_cell ws=0.42 ls=4 ms=64 wc=1.68 wo=1.68

cw_iout IOUT VSS 15f
.ends
