rodac ring impulse sensitivity from charge kicks at one ring node
.param band=6 fine=512 fine_step=0 t_step=1 t_first=15n spacing=8n charge=2f width=20p
.include dco_lines.sp
.option method=trap klu

vdd VDD 0 {vdd}
xdco B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 FB0 FB1 FB2 FB3 FB4 CKV VDD 0 rodac_dco

* ckv load: divide-by-M, divide-by-2 and T2D clock pins
xload0 CKV 0 VDD 0 0 VDD VDD q_load0 sky130_fd_sc_hd__dfrtp_1
xload1 CKV 0 VDD 0 0 VDD VDD q_load1 sky130_fd_sc_hd__dfrtp_1
xload2 CKV 0 VDD 0 0 VDD VDD q_load2 sky130_fd_sc_hd__dfrtp_1
cw_ckv CKV 0 20f

* kicks into a1p, triangles of the given charge; the spacing is a whole number of periods and a fraction, so the kicks walk through the cycle
ikick 0 xdco.xring.a1p pulse(0 {2*charge/width} {t_first} {width/2} {width/2} 1f {spacing})

.ic v(xdco.xring.a1p)={vdd-0.1} v(xdco.xring.a1n)={vdd-0.25}

.control
set num_threads=1
save v(xdco.xring.a1p) v(xdco.xring.a1n) @m.xdco.xring.xs1.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1.xm7.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1.xm5.msky130_fd_pr__pfet_01v8_lvt[gds]
tran 20p 140n 0 20p
wrdata ring_isf_wave.txt v(xdco.xring.a1p)-v(xdco.xring.a1n) @m.xdco.xring.xs1.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1.xm7.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1.xm5.msky130_fd_pr__pfet_01v8_lvt[gds]
.endc
.end
