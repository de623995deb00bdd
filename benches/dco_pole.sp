rodac dco current-node pole from a fine-code step
.param band=6 fine=512 fine_step=128 t_step=20n
.option method=trap klu

vdd VDD 0 {vdd}
xdco B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 FB0 FB1 FB2 FB3 FB4 CKV VDD 0 rodac_dco

* band and binary lines hold: the step is a whole number of thermometer cells
vs_B0 B0 0 {(band > 0) ? vdd : 0}
vs_B1 B1 0 {(band > 1) ? vdd : 0}
vs_B2 B2 0 {(band > 2) ? vdd : 0}
vs_B3 B3 0 {(band > 3) ? vdd : 0}
vs_B4 B4 0 {(band > 4) ? vdd : 0}
vs_B5 B5 0 {(band > 5) ? vdd : 0}
vs_B6 B6 0 {(band > 6) ? vdd : 0}
vs_B7 B7 0 {(band > 7) ? vdd : 0}
vs_B8 B8 0 {(band > 8) ? vdd : 0}
vs_B9 B9 0 {(band > 9) ? vdd : 0}
vs_B10 B10 0 {(band > 10) ? vdd : 0}
vs_B11 B11 0 {(band > 11) ? vdd : 0}
vs_B12 B12 0 {(band > 12) ? vdd : 0}
vs_B13 B13 0 {(band > 13) ? vdd : 0}
vs_B14 B14 0 {(band > 14) ? vdd : 0}
vs_FB0 FB0 0 {(floor(fine/1) - 2*floor(fine/2)) * vdd}
vs_FB1 FB1 0 {(floor(fine/2) - 2*floor(fine/4)) * vdd}
vs_FB2 FB2 0 {(floor(fine/4) - 2*floor(fine/8)) * vdd}
vs_FB3 FB3 0 {(floor(fine/8) - 2*floor(fine/16)) * vdd}
vs_FB4 FB4 0 {(floor(fine/16) - 2*floor(fine/32)) * vdd}

* thermometer lines through kit buffers, fine_step added at t_step
vs_F0 s_F0 0 pwl(0 {(floor(fine/32) > 0) ? vdd : 0} {t_step} {(floor(fine/32) > 0) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 0) ? vdd : 0})
vs_F1 s_F1 0 pwl(0 {(floor(fine/32) > 1) ? vdd : 0} {t_step} {(floor(fine/32) > 1) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 1) ? vdd : 0})
vs_F2 s_F2 0 pwl(0 {(floor(fine/32) > 2) ? vdd : 0} {t_step} {(floor(fine/32) > 2) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 2) ? vdd : 0})
vs_F3 s_F3 0 pwl(0 {(floor(fine/32) > 3) ? vdd : 0} {t_step} {(floor(fine/32) > 3) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 3) ? vdd : 0})
vs_F4 s_F4 0 pwl(0 {(floor(fine/32) > 4) ? vdd : 0} {t_step} {(floor(fine/32) > 4) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 4) ? vdd : 0})
vs_F5 s_F5 0 pwl(0 {(floor(fine/32) > 5) ? vdd : 0} {t_step} {(floor(fine/32) > 5) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 5) ? vdd : 0})
vs_F6 s_F6 0 pwl(0 {(floor(fine/32) > 6) ? vdd : 0} {t_step} {(floor(fine/32) > 6) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 6) ? vdd : 0})
vs_F7 s_F7 0 pwl(0 {(floor(fine/32) > 7) ? vdd : 0} {t_step} {(floor(fine/32) > 7) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 7) ? vdd : 0})
vs_F8 s_F8 0 pwl(0 {(floor(fine/32) > 8) ? vdd : 0} {t_step} {(floor(fine/32) > 8) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 8) ? vdd : 0})
vs_F9 s_F9 0 pwl(0 {(floor(fine/32) > 9) ? vdd : 0} {t_step} {(floor(fine/32) > 9) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 9) ? vdd : 0})
vs_F10 s_F10 0 pwl(0 {(floor(fine/32) > 10) ? vdd : 0} {t_step} {(floor(fine/32) > 10) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 10) ? vdd : 0})
vs_F11 s_F11 0 pwl(0 {(floor(fine/32) > 11) ? vdd : 0} {t_step} {(floor(fine/32) > 11) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 11) ? vdd : 0})
vs_F12 s_F12 0 pwl(0 {(floor(fine/32) > 12) ? vdd : 0} {t_step} {(floor(fine/32) > 12) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 12) ? vdd : 0})
vs_F13 s_F13 0 pwl(0 {(floor(fine/32) > 13) ? vdd : 0} {t_step} {(floor(fine/32) > 13) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 13) ? vdd : 0})
vs_F14 s_F14 0 pwl(0 {(floor(fine/32) > 14) ? vdd : 0} {t_step} {(floor(fine/32) > 14) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 14) ? vdd : 0})
vs_F15 s_F15 0 pwl(0 {(floor(fine/32) > 15) ? vdd : 0} {t_step} {(floor(fine/32) > 15) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 15) ? vdd : 0})
vs_F16 s_F16 0 pwl(0 {(floor(fine/32) > 16) ? vdd : 0} {t_step} {(floor(fine/32) > 16) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 16) ? vdd : 0})
vs_F17 s_F17 0 pwl(0 {(floor(fine/32) > 17) ? vdd : 0} {t_step} {(floor(fine/32) > 17) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 17) ? vdd : 0})
vs_F18 s_F18 0 pwl(0 {(floor(fine/32) > 18) ? vdd : 0} {t_step} {(floor(fine/32) > 18) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 18) ? vdd : 0})
vs_F19 s_F19 0 pwl(0 {(floor(fine/32) > 19) ? vdd : 0} {t_step} {(floor(fine/32) > 19) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 19) ? vdd : 0})
vs_F20 s_F20 0 pwl(0 {(floor(fine/32) > 20) ? vdd : 0} {t_step} {(floor(fine/32) > 20) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 20) ? vdd : 0})
vs_F21 s_F21 0 pwl(0 {(floor(fine/32) > 21) ? vdd : 0} {t_step} {(floor(fine/32) > 21) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 21) ? vdd : 0})
vs_F22 s_F22 0 pwl(0 {(floor(fine/32) > 22) ? vdd : 0} {t_step} {(floor(fine/32) > 22) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 22) ? vdd : 0})
vs_F23 s_F23 0 pwl(0 {(floor(fine/32) > 23) ? vdd : 0} {t_step} {(floor(fine/32) > 23) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 23) ? vdd : 0})
vs_F24 s_F24 0 pwl(0 {(floor(fine/32) > 24) ? vdd : 0} {t_step} {(floor(fine/32) > 24) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 24) ? vdd : 0})
vs_F25 s_F25 0 pwl(0 {(floor(fine/32) > 25) ? vdd : 0} {t_step} {(floor(fine/32) > 25) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 25) ? vdd : 0})
vs_F26 s_F26 0 pwl(0 {(floor(fine/32) > 26) ? vdd : 0} {t_step} {(floor(fine/32) > 26) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 26) ? vdd : 0})
vs_F27 s_F27 0 pwl(0 {(floor(fine/32) > 27) ? vdd : 0} {t_step} {(floor(fine/32) > 27) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 27) ? vdd : 0})
vs_F28 s_F28 0 pwl(0 {(floor(fine/32) > 28) ? vdd : 0} {t_step} {(floor(fine/32) > 28) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 28) ? vdd : 0})
vs_F29 s_F29 0 pwl(0 {(floor(fine/32) > 29) ? vdd : 0} {t_step} {(floor(fine/32) > 29) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 29) ? vdd : 0})
vs_F30 s_F30 0 pwl(0 {(floor(fine/32) > 30) ? vdd : 0} {t_step} {(floor(fine/32) > 30) ? vdd : 0} {t_step+30p} {(floor((fine+fine_step)/32) > 30) ? vdd : 0})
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

* ckv load: divide-by-M, divide-by-2 and T2D clock pins
xload0 CKV 0 VDD 0 0 VDD VDD q_load0 sky130_fd_sc_hd__dfrtp_1
xload1 CKV 0 VDD 0 0 VDD VDD q_load1 sky130_fd_sc_hd__dfrtp_1
xload2 CKV 0 VDD 0 0 VDD VDD q_load2 sky130_fd_sc_hd__dfrtp_1
cw_ckv CKV 0 20f

* start from a small differential step near the operating point
.ic v(xdco.xring.a1p)={vdd-0.1} v(xdco.xring.a1n)={vdd-0.25}

.control
set num_threads=1
save v(ckv)
tran 25p 60n 0 25p
wrdata dco_pole_ckv.txt v(ckv)
.endc
.end
