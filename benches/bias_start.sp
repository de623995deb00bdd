rodac dco bias and dac cold start: supply ramped from zero with the code held, the ring's diode as the load
* the frequency scale is the dac current over the ring's swing (VDD - VREF), each against the operating point at
* full supply: the replica sets the ring's loads so that f follows I / (C V_SW); no ring runs, so a record
* of milliseconds costs a minute
.param band=5 fine=119 t_ramp=1u t_stop=201u warm=0
.option method=gear klu

* warm=1 starts at full supply, for the operating point that the cold start should reach
vdd VDD 0 pwl(0 {warm*vdd} {t_ramp} {vdd})

* bias and dac as rodac_dco wires them, with its wire loads
xbias vpb vpc vnb vref hold fast VDD 0 rodac_bias
xdac B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 FB0 FB1 FB2 FB3 FB4 vpb vpc idac_out hold fast VDD 0 rodac_dac
vidac idac_out idac 0
cw_vpb vpb 0 10f
cw_vpc vpc 0 10f
cw_vnb vnb 0 5f
cw_vref vref 0 5f
cw_idac idac 0 5f
cw_fast fast 0 2f

* the ring's side of the dac: its diode of eight sinks and its MIM, as rodac_ring builds them
xmd1 idac idac 0 rodac_ring_sink w=18 l=1.5
xmd2 idac idac 0 rodac_ring_sink w=18 l=1.5
xmd3 idac idac 0 rodac_ring_sink w=18 l=1.5
xmd4 idac idac 0 rodac_ring_sink w=18 l=1.5
xmd5 idac idac 0 rodac_ring_sink w=18 l=1.5
xmd6 idac idac 0 rodac_ring_sink w=18 l=1.5
xmd7 idac idac 0 rodac_ring_sink w=18 l=1.5
xmd8 idac idac 0 rodac_ring_sink w=18 l=1.5
xcd idac 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* the ring's gates on VNB (replica amplifier tail, two units, and converter tail, eight) and on VREF
* (the replica amplifier's swing input), as gate loads
xgl_vnb 0 vnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
xgl_vref 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* dac lines follow the supply as the logic's outputs would
e_B0 B0 0 VDD 0 {(band > 0) ? 1 : 0}
e_B1 B1 0 VDD 0 {(band > 1) ? 1 : 0}
e_B2 B2 0 VDD 0 {(band > 2) ? 1 : 0}
e_B3 B3 0 VDD 0 {(band > 3) ? 1 : 0}
e_B4 B4 0 VDD 0 {(band > 4) ? 1 : 0}
e_B5 B5 0 VDD 0 {(band > 5) ? 1 : 0}
e_B6 B6 0 VDD 0 {(band > 6) ? 1 : 0}
e_B7 B7 0 VDD 0 {(band > 7) ? 1 : 0}
e_B8 B8 0 VDD 0 {(band > 8) ? 1 : 0}
e_B9 B9 0 VDD 0 {(band > 9) ? 1 : 0}
e_B10 B10 0 VDD 0 {(band > 10) ? 1 : 0}
e_B11 B11 0 VDD 0 {(band > 11) ? 1 : 0}
e_B12 B12 0 VDD 0 {(band > 12) ? 1 : 0}
e_B13 B13 0 VDD 0 {(band > 13) ? 1 : 0}
e_B14 B14 0 VDD 0 {(band > 14) ? 1 : 0}
e_F0 F0 0 VDD 0 {(floor(fine/32) > 0) ? 1 : 0}
e_F1 F1 0 VDD 0 {(floor(fine/32) > 1) ? 1 : 0}
e_F2 F2 0 VDD 0 {(floor(fine/32) > 2) ? 1 : 0}
e_F3 F3 0 VDD 0 {(floor(fine/32) > 3) ? 1 : 0}
e_F4 F4 0 VDD 0 {(floor(fine/32) > 4) ? 1 : 0}
e_F5 F5 0 VDD 0 {(floor(fine/32) > 5) ? 1 : 0}
e_F6 F6 0 VDD 0 {(floor(fine/32) > 6) ? 1 : 0}
e_F7 F7 0 VDD 0 {(floor(fine/32) > 7) ? 1 : 0}
e_F8 F8 0 VDD 0 {(floor(fine/32) > 8) ? 1 : 0}
e_F9 F9 0 VDD 0 {(floor(fine/32) > 9) ? 1 : 0}
e_F10 F10 0 VDD 0 {(floor(fine/32) > 10) ? 1 : 0}
e_F11 F11 0 VDD 0 {(floor(fine/32) > 11) ? 1 : 0}
e_F12 F12 0 VDD 0 {(floor(fine/32) > 12) ? 1 : 0}
e_F13 F13 0 VDD 0 {(floor(fine/32) > 13) ? 1 : 0}
e_F14 F14 0 VDD 0 {(floor(fine/32) > 14) ? 1 : 0}
e_F15 F15 0 VDD 0 {(floor(fine/32) > 15) ? 1 : 0}
e_F16 F16 0 VDD 0 {(floor(fine/32) > 16) ? 1 : 0}
e_F17 F17 0 VDD 0 {(floor(fine/32) > 17) ? 1 : 0}
e_F18 F18 0 VDD 0 {(floor(fine/32) > 18) ? 1 : 0}
e_F19 F19 0 VDD 0 {(floor(fine/32) > 19) ? 1 : 0}
e_F20 F20 0 VDD 0 {(floor(fine/32) > 20) ? 1 : 0}
e_F21 F21 0 VDD 0 {(floor(fine/32) > 21) ? 1 : 0}
e_F22 F22 0 VDD 0 {(floor(fine/32) > 22) ? 1 : 0}
e_F23 F23 0 VDD 0 {(floor(fine/32) > 23) ? 1 : 0}
e_F24 F24 0 VDD 0 {(floor(fine/32) > 24) ? 1 : 0}
e_F25 F25 0 VDD 0 {(floor(fine/32) > 25) ? 1 : 0}
e_F26 F26 0 VDD 0 {(floor(fine/32) > 26) ? 1 : 0}
e_F27 F27 0 VDD 0 {(floor(fine/32) > 27) ? 1 : 0}
e_F28 F28 0 VDD 0 {(floor(fine/32) > 28) ? 1 : 0}
e_F29 F29 0 VDD 0 {(floor(fine/32) > 29) ? 1 : 0}
e_F30 F30 0 VDD 0 {(floor(fine/32) > 30) ? 1 : 0}
e_FB0 FB0 0 VDD 0 {floor(fine/1) - 2*floor(fine/2)}
e_FB1 FB1 0 VDD 0 {floor(fine/2) - 2*floor(fine/4)}
e_FB2 FB2 0 VDD 0 {floor(fine/4) - 2*floor(fine/8)}
e_FB3 FB3 0 VDD 0 {floor(fine/8) - 2*floor(fine/16)}
e_FB4 FB4 0 VDD 0 {floor(fine/16) - 2*floor(fine/32)}

* the run's longest step: nothing in the deck moves faster than the hold's release, about 1 us
.tran 10n {t_stop} 0 100n

.control
set num_threads=1
op
let op_idac = i(vidac)
let op_vref = v(vref)
let op_fast = v(fast)
print op_idac op_vref op_fast
save v(VDD) i(vidac) v(vref) v(fast)
run
wrdata bias_start.txt v(VDD) i(vidac) v(vref) v(fast)
.endc
.end
