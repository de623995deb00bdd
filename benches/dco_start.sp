rodac dco start from the operating point at one code, then a code step through kit buffers
.param band=4 fine=314 band0=0 fine0=0 t_step=5n t_stop=400n offset=10n
.option method=trap klu

vdd VDD 0 {vdd}
xdco B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 FB0 FB1 FB2 FB3 FB4 CKV VDD 0 rodac_dco

* dac lines through kit buffers, from band0 and fine0 to band and fine at t_step
vs_B0 s_B0 0 pwl(0 {(band0 > 0) ? vdd : 0} {t_step} {(band0 > 0) ? vdd : 0} {t_step+30p} {(band > 0) ? vdd : 0})
vs_B1 s_B1 0 pwl(0 {(band0 > 1) ? vdd : 0} {t_step} {(band0 > 1) ? vdd : 0} {t_step+30p} {(band > 1) ? vdd : 0})
vs_B2 s_B2 0 pwl(0 {(band0 > 2) ? vdd : 0} {t_step} {(band0 > 2) ? vdd : 0} {t_step+30p} {(band > 2) ? vdd : 0})
vs_B3 s_B3 0 pwl(0 {(band0 > 3) ? vdd : 0} {t_step} {(band0 > 3) ? vdd : 0} {t_step+30p} {(band > 3) ? vdd : 0})
vs_B4 s_B4 0 pwl(0 {(band0 > 4) ? vdd : 0} {t_step} {(band0 > 4) ? vdd : 0} {t_step+30p} {(band > 4) ? vdd : 0})
vs_B5 s_B5 0 pwl(0 {(band0 > 5) ? vdd : 0} {t_step} {(band0 > 5) ? vdd : 0} {t_step+30p} {(band > 5) ? vdd : 0})
vs_B6 s_B6 0 pwl(0 {(band0 > 6) ? vdd : 0} {t_step} {(band0 > 6) ? vdd : 0} {t_step+30p} {(band > 6) ? vdd : 0})
vs_B7 s_B7 0 pwl(0 {(band0 > 7) ? vdd : 0} {t_step} {(band0 > 7) ? vdd : 0} {t_step+30p} {(band > 7) ? vdd : 0})
vs_B8 s_B8 0 pwl(0 {(band0 > 8) ? vdd : 0} {t_step} {(band0 > 8) ? vdd : 0} {t_step+30p} {(band > 8) ? vdd : 0})
vs_B9 s_B9 0 pwl(0 {(band0 > 9) ? vdd : 0} {t_step} {(band0 > 9) ? vdd : 0} {t_step+30p} {(band > 9) ? vdd : 0})
vs_B10 s_B10 0 pwl(0 {(band0 > 10) ? vdd : 0} {t_step} {(band0 > 10) ? vdd : 0} {t_step+30p} {(band > 10) ? vdd : 0})
vs_B11 s_B11 0 pwl(0 {(band0 > 11) ? vdd : 0} {t_step} {(band0 > 11) ? vdd : 0} {t_step+30p} {(band > 11) ? vdd : 0})
vs_B12 s_B12 0 pwl(0 {(band0 > 12) ? vdd : 0} {t_step} {(band0 > 12) ? vdd : 0} {t_step+30p} {(band > 12) ? vdd : 0})
vs_B13 s_B13 0 pwl(0 {(band0 > 13) ? vdd : 0} {t_step} {(band0 > 13) ? vdd : 0} {t_step+30p} {(band > 13) ? vdd : 0})
vs_B14 s_B14 0 pwl(0 {(band0 > 14) ? vdd : 0} {t_step} {(band0 > 14) ? vdd : 0} {t_step+30p} {(band > 14) ? vdd : 0})
vs_F0 s_F0 0 pwl(0 {(floor(fine0/32) > 0) ? vdd : 0} {t_step} {(floor(fine0/32) > 0) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 0) ? vdd : 0})
vs_F1 s_F1 0 pwl(0 {(floor(fine0/32) > 1) ? vdd : 0} {t_step} {(floor(fine0/32) > 1) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 1) ? vdd : 0})
vs_F2 s_F2 0 pwl(0 {(floor(fine0/32) > 2) ? vdd : 0} {t_step} {(floor(fine0/32) > 2) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 2) ? vdd : 0})
vs_F3 s_F3 0 pwl(0 {(floor(fine0/32) > 3) ? vdd : 0} {t_step} {(floor(fine0/32) > 3) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 3) ? vdd : 0})
vs_F4 s_F4 0 pwl(0 {(floor(fine0/32) > 4) ? vdd : 0} {t_step} {(floor(fine0/32) > 4) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 4) ? vdd : 0})
vs_F5 s_F5 0 pwl(0 {(floor(fine0/32) > 5) ? vdd : 0} {t_step} {(floor(fine0/32) > 5) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 5) ? vdd : 0})
vs_F6 s_F6 0 pwl(0 {(floor(fine0/32) > 6) ? vdd : 0} {t_step} {(floor(fine0/32) > 6) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 6) ? vdd : 0})
vs_F7 s_F7 0 pwl(0 {(floor(fine0/32) > 7) ? vdd : 0} {t_step} {(floor(fine0/32) > 7) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 7) ? vdd : 0})
vs_F8 s_F8 0 pwl(0 {(floor(fine0/32) > 8) ? vdd : 0} {t_step} {(floor(fine0/32) > 8) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 8) ? vdd : 0})
vs_F9 s_F9 0 pwl(0 {(floor(fine0/32) > 9) ? vdd : 0} {t_step} {(floor(fine0/32) > 9) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 9) ? vdd : 0})
vs_F10 s_F10 0 pwl(0 {(floor(fine0/32) > 10) ? vdd : 0} {t_step} {(floor(fine0/32) > 10) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 10) ? vdd : 0})
vs_F11 s_F11 0 pwl(0 {(floor(fine0/32) > 11) ? vdd : 0} {t_step} {(floor(fine0/32) > 11) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 11) ? vdd : 0})
vs_F12 s_F12 0 pwl(0 {(floor(fine0/32) > 12) ? vdd : 0} {t_step} {(floor(fine0/32) > 12) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 12) ? vdd : 0})
vs_F13 s_F13 0 pwl(0 {(floor(fine0/32) > 13) ? vdd : 0} {t_step} {(floor(fine0/32) > 13) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 13) ? vdd : 0})
vs_F14 s_F14 0 pwl(0 {(floor(fine0/32) > 14) ? vdd : 0} {t_step} {(floor(fine0/32) > 14) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 14) ? vdd : 0})
vs_F15 s_F15 0 pwl(0 {(floor(fine0/32) > 15) ? vdd : 0} {t_step} {(floor(fine0/32) > 15) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 15) ? vdd : 0})
vs_F16 s_F16 0 pwl(0 {(floor(fine0/32) > 16) ? vdd : 0} {t_step} {(floor(fine0/32) > 16) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 16) ? vdd : 0})
vs_F17 s_F17 0 pwl(0 {(floor(fine0/32) > 17) ? vdd : 0} {t_step} {(floor(fine0/32) > 17) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 17) ? vdd : 0})
vs_F18 s_F18 0 pwl(0 {(floor(fine0/32) > 18) ? vdd : 0} {t_step} {(floor(fine0/32) > 18) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 18) ? vdd : 0})
vs_F19 s_F19 0 pwl(0 {(floor(fine0/32) > 19) ? vdd : 0} {t_step} {(floor(fine0/32) > 19) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 19) ? vdd : 0})
vs_F20 s_F20 0 pwl(0 {(floor(fine0/32) > 20) ? vdd : 0} {t_step} {(floor(fine0/32) > 20) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 20) ? vdd : 0})
vs_F21 s_F21 0 pwl(0 {(floor(fine0/32) > 21) ? vdd : 0} {t_step} {(floor(fine0/32) > 21) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 21) ? vdd : 0})
vs_F22 s_F22 0 pwl(0 {(floor(fine0/32) > 22) ? vdd : 0} {t_step} {(floor(fine0/32) > 22) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 22) ? vdd : 0})
vs_F23 s_F23 0 pwl(0 {(floor(fine0/32) > 23) ? vdd : 0} {t_step} {(floor(fine0/32) > 23) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 23) ? vdd : 0})
vs_F24 s_F24 0 pwl(0 {(floor(fine0/32) > 24) ? vdd : 0} {t_step} {(floor(fine0/32) > 24) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 24) ? vdd : 0})
vs_F25 s_F25 0 pwl(0 {(floor(fine0/32) > 25) ? vdd : 0} {t_step} {(floor(fine0/32) > 25) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 25) ? vdd : 0})
vs_F26 s_F26 0 pwl(0 {(floor(fine0/32) > 26) ? vdd : 0} {t_step} {(floor(fine0/32) > 26) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 26) ? vdd : 0})
vs_F27 s_F27 0 pwl(0 {(floor(fine0/32) > 27) ? vdd : 0} {t_step} {(floor(fine0/32) > 27) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 27) ? vdd : 0})
vs_F28 s_F28 0 pwl(0 {(floor(fine0/32) > 28) ? vdd : 0} {t_step} {(floor(fine0/32) > 28) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 28) ? vdd : 0})
vs_F29 s_F29 0 pwl(0 {(floor(fine0/32) > 29) ? vdd : 0} {t_step} {(floor(fine0/32) > 29) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 29) ? vdd : 0})
vs_F30 s_F30 0 pwl(0 {(floor(fine0/32) > 30) ? vdd : 0} {t_step} {(floor(fine0/32) > 30) ? vdd : 0} {t_step+30p} {(floor(fine/32) > 30) ? vdd : 0})
vs_FB0 s_FB0 0 pwl(0 {(floor(fine0/1) - 2*floor(fine0/2)) * vdd} {t_step} {(floor(fine0/1) - 2*floor(fine0/2)) * vdd} {t_step+30p} {(floor(fine/1) - 2*floor(fine/2)) * vdd})
vs_FB1 s_FB1 0 pwl(0 {(floor(fine0/2) - 2*floor(fine0/4)) * vdd} {t_step} {(floor(fine0/2) - 2*floor(fine0/4)) * vdd} {t_step+30p} {(floor(fine/2) - 2*floor(fine/4)) * vdd})
vs_FB2 s_FB2 0 pwl(0 {(floor(fine0/4) - 2*floor(fine0/8)) * vdd} {t_step} {(floor(fine0/4) - 2*floor(fine0/8)) * vdd} {t_step+30p} {(floor(fine/4) - 2*floor(fine/8)) * vdd})
vs_FB3 s_FB3 0 pwl(0 {(floor(fine0/8) - 2*floor(fine0/16)) * vdd} {t_step} {(floor(fine0/8) - 2*floor(fine0/16)) * vdd} {t_step+30p} {(floor(fine/8) - 2*floor(fine/16)) * vdd})
vs_FB4 s_FB4 0 pwl(0 {(floor(fine0/16) - 2*floor(fine0/32)) * vdd} {t_step} {(floor(fine0/16) - 2*floor(fine0/32)) * vdd} {t_step+30p} {(floor(fine/16) - 2*floor(fine/32)) * vdd})
xbuf_B0 s_B0 0 0 VDD VDD B0 sky130_fd_sc_hd__buf_2
xbuf_B1 s_B1 0 0 VDD VDD B1 sky130_fd_sc_hd__buf_2
xbuf_B2 s_B2 0 0 VDD VDD B2 sky130_fd_sc_hd__buf_2
xbuf_B3 s_B3 0 0 VDD VDD B3 sky130_fd_sc_hd__buf_2
xbuf_B4 s_B4 0 0 VDD VDD B4 sky130_fd_sc_hd__buf_2
xbuf_B5 s_B5 0 0 VDD VDD B5 sky130_fd_sc_hd__buf_2
xbuf_B6 s_B6 0 0 VDD VDD B6 sky130_fd_sc_hd__buf_2
xbuf_B7 s_B7 0 0 VDD VDD B7 sky130_fd_sc_hd__buf_2
xbuf_B8 s_B8 0 0 VDD VDD B8 sky130_fd_sc_hd__buf_2
xbuf_B9 s_B9 0 0 VDD VDD B9 sky130_fd_sc_hd__buf_2
xbuf_B10 s_B10 0 0 VDD VDD B10 sky130_fd_sc_hd__buf_2
xbuf_B11 s_B11 0 0 VDD VDD B11 sky130_fd_sc_hd__buf_2
xbuf_B12 s_B12 0 0 VDD VDD B12 sky130_fd_sc_hd__buf_2
xbuf_B13 s_B13 0 0 VDD VDD B13 sky130_fd_sc_hd__buf_2
xbuf_B14 s_B14 0 0 VDD VDD B14 sky130_fd_sc_hd__buf_2
xbuf_F0 s_F0 0 0 VDD VDD F0 sky130_fd_sc_hd__buf_2
xbuf_F1 s_F1 0 0 VDD VDD F1 sky130_fd_sc_hd__buf_2
xbuf_F2 s_F2 0 0 VDD VDD F2 sky130_fd_sc_hd__buf_2
xbuf_F3 s_F3 0 0 VDD VDD F3 sky130_fd_sc_hd__buf_2
xbuf_F4 s_F4 0 0 VDD VDD F4 sky130_fd_sc_hd__buf_2
xbuf_F5 s_F5 0 0 VDD VDD F5 sky130_fd_sc_hd__buf_2
xbuf_F6 s_F6 0 0 VDD VDD F6 sky130_fd_sc_hd__buf_2
xbuf_F7 s_F7 0 0 VDD VDD F7 sky130_fd_sc_hd__buf_2
xbuf_F8 s_F8 0 0 VDD VDD F8 sky130_fd_sc_hd__buf_2
xbuf_F9 s_F9 0 0 VDD VDD F9 sky130_fd_sc_hd__buf_2
xbuf_F10 s_F10 0 0 VDD VDD F10 sky130_fd_sc_hd__buf_2
xbuf_F11 s_F11 0 0 VDD VDD F11 sky130_fd_sc_hd__buf_2
xbuf_F12 s_F12 0 0 VDD VDD F12 sky130_fd_sc_hd__buf_2
xbuf_F13 s_F13 0 0 VDD VDD F13 sky130_fd_sc_hd__buf_2
xbuf_F14 s_F14 0 0 VDD VDD F14 sky130_fd_sc_hd__buf_2
xbuf_F15 s_F15 0 0 VDD VDD F15 sky130_fd_sc_hd__buf_2
xbuf_F16 s_F16 0 0 VDD VDD F16 sky130_fd_sc_hd__buf_2
xbuf_F17 s_F17 0 0 VDD VDD F17 sky130_fd_sc_hd__buf_2
xbuf_F18 s_F18 0 0 VDD VDD F18 sky130_fd_sc_hd__buf_2
xbuf_F19 s_F19 0 0 VDD VDD F19 sky130_fd_sc_hd__buf_2
xbuf_F20 s_F20 0 0 VDD VDD F20 sky130_fd_sc_hd__buf_2
xbuf_F21 s_F21 0 0 VDD VDD F21 sky130_fd_sc_hd__buf_2
xbuf_F22 s_F22 0 0 VDD VDD F22 sky130_fd_sc_hd__buf_2
xbuf_F23 s_F23 0 0 VDD VDD F23 sky130_fd_sc_hd__buf_2
xbuf_F24 s_F24 0 0 VDD VDD F24 sky130_fd_sc_hd__buf_2
xbuf_F25 s_F25 0 0 VDD VDD F25 sky130_fd_sc_hd__buf_2
xbuf_F26 s_F26 0 0 VDD VDD F26 sky130_fd_sc_hd__buf_2
xbuf_F27 s_F27 0 0 VDD VDD F27 sky130_fd_sc_hd__buf_2
xbuf_F28 s_F28 0 0 VDD VDD F28 sky130_fd_sc_hd__buf_2
xbuf_F29 s_F29 0 0 VDD VDD F29 sky130_fd_sc_hd__buf_2
xbuf_F30 s_F30 0 0 VDD VDD F30 sky130_fd_sc_hd__buf_2
xbuf_FB0 s_FB0 0 0 VDD VDD FB0 sky130_fd_sc_hd__buf_2
xbuf_FB1 s_FB1 0 0 VDD VDD FB1 sky130_fd_sc_hd__buf_2
xbuf_FB2 s_FB2 0 0 VDD VDD FB2 sky130_fd_sc_hd__buf_2
xbuf_FB3 s_FB3 0 0 VDD VDD FB3 sky130_fd_sc_hd__buf_2
xbuf_FB4 s_FB4 0 0 VDD VDD FB4 sky130_fd_sc_hd__buf_2

* ckv load: divide-by-M, divide-by-2 and T2D clock pins
xload0 CKV 0 VDD 0 0 VDD VDD q_load0 sky130_fd_sc_hd__dfrtp_1
xload1 CKV 0 VDD 0 0 VDD VDD q_load1 sky130_fd_sc_hd__dfrtp_1
xload2 CKV 0 VDD 0 0 VDD VDD q_load2 sky130_fd_sc_hd__dfrtp_1
cw_ckv CKV 0 20f

* the run has no initial condition, and 10 nA into one node stands in for the mismatch that moves
* the ring off its symmetric operating point on silicon
isym 0 xdco.xring.a1p dc {offset}

.tran 30p {t_stop} 0 30p

.control
set num_threads=1
save v(ckv) v(xdco.vpb) v(xdco.vnb) v(xdco.vref) v(xdco.idac) v(xdco.xring.vp) v(xdco.xring.a1p) v(xdco.xring.a1n)
run
wrdata dco_start.txt v(ckv) v(xdco.vpb) v(xdco.vnb) v(xdco.vref) v(xdco.idac) v(xdco.xring.vp) v(xdco.xring.a1p) v(xdco.xring.a1n)
.endc
.end
