.subckt rodac_ring_sink D G VSS w=12 l=1
xm D G s VSS sky130_fd_pr__nfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ long and degenerated against flicker
xr s VSS VSS sky130_fd_pr__res_high_po_0p35 l=2.5 $ about 0.08 V at 600 MHz, as much as the pushing at ss, 800 MHz allows
cw_s s VSS 1f
.ends

.subckt rodac_ring_cell INP INN OUTP OUTN VN VP VDD VSS
* input pair
xm1 OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ steers the whole tail with half the swing
xm2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xt1 tail VN VSS rodac_ring_sink $ four units, twice the diode
xt2 tail VN VSS rodac_ring_sink
xt3 tail VN VSS rodac_ring_sink
xt4 tail VN VSS rodac_ring_sink

* regenerative pair
xm6 OUTN OUTP latch VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the gain at the crossing, where the triode load is weakest
xm7 OUTP OUTN latch VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1 latch VN VSS rodac_ring_sink $ half the main tail
xl2 latch VN VSS rodac_ring_sink

* replica-biased loads
xm4 sn VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ low threshold keeps the load in triode at the top current
xm5 sp VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
xrs1 OUTN sn VSS sky130_fd_pr__res_generic_nd w=0.42 l=3.5 $ linear part of the load at the top current
xrs2 OUTP sp VSS sky130_fd_pr__res_generic_nd w=0.42 l=3.5
xrp1 OUTN VDD VSS sky130_fd_pr__res_generic_nd w=0.42 l=55 $ linear part of the load at the bottom current
xrp2 OUTP VDD VSS sky130_fd_pr__res_generic_nd w=0.42 l=55

* stage load
xco1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xco2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

cw_tail tail VSS 1f
cw_latch latch VSS 1f
.ends

.subckt rodac_ring IDAC VREF VNB CKV VDDO VDD VSS
* current node
xmd1 IDAC IDAC VSS rodac_ring_sink w=18 l=1.5 $ eight units of a tail's W/L and resistor, longer for their own flicker because every tail repeats it
xmd2 IDAC IDAC VSS rodac_ring_sink w=18 l=1.5
xmd3 IDAC IDAC VSS rodac_ring_sink w=18 l=1.5 $ as many units as a stage's tails, so the dac and the diode carry a stage's current and their white noise weighs less
xmd4 IDAC IDAC VSS rodac_ring_sink w=18 l=1.5
xmd5 IDAC IDAC VSS rodac_ring_sink w=18 l=1.5
xmd6 IDAC IDAC VSS rodac_ring_sink w=18 l=1.5
xmd7 IDAC IDAC VSS rodac_ring_sink w=18 l=1.5
xmd8 IDAC IDAC VSS rodac_ring_sink w=18 l=1.5
xcd IDAC VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ the tail gates already load the node, more would pull its pole under 30 MHz

* three stages, one crossing, two cells each
xs1a a3n a3p a1p a1n IDAC vp VDD VSS rodac_ring_cell $ two cells halve the white noise of the ring's own devices
xs1b a3n a3p a1p a1n IDAC vp VDD VSS rodac_ring_cell
xs2a a1p a1n a2p a2n IDAC vp VDD VSS rodac_ring_cell
xs2b a1p a1n a2p a2n IDAC vp VDD VSS rodac_ring_cell
xs3a a2p a2n a3p a3n IDAC vp VDD VSS rodac_ring_cell
xs3b a2p a2n a3p a3n IDAC vp VDD VSS rodac_ring_cell
cw_a1p a1p VSS 2f
cw_a1n a1n VSS 2f
cw_a2p a2p VSS 2f
cw_a2n a2n VSS 2f
cw_a3p a3p VSS 2f
cw_a3n a3n VSS 2f

* replica stage, fully switched
xsr VDD VSS rp rn IDAC vp VDD VSS rodac_ring_cell $ one cell, because it needs only the stages' current density

* load bias amplifier
xa1 ad rn at VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ replica low level
xa2 vp VREF at VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ swing reference
xa3 ad ad VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold leaves room for the input pair
xa4 vp ad VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa5 at VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ 2 I_B
xcp vp VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole, and holds the load gates to the supply
cw_vp vp VSS 3f
cw_rn rn VSS 1f

* differential to full swing
xc1 cd a3n ct VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 co a3p ct VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 cd cd VDDO VDDO sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4 co cd VDDO VDDO sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5 ct VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ 8 I_B
xi1 cb co VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2 cb co VDDO VDDO sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10

* clock buffer
xi3 cc cb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4 cc cb VDDO VDDO sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi5 CKV cc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 flip-flop clock pins and 20 fF of route
xi6 CKV cc VDDO VDDO sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_co co VSS 1f
cw_cb cb VSS 1f
cw_cc cc VSS 1f
.ends
