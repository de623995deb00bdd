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

* swing probe: a small current into the swing reference moves the swing both ways before the first kick
iswing 0 xdco.vref dc 0

.ic v(xdco.xring.a1p)={vdd-0.1} v(xdco.xring.a1n)={vdd-0.25}

.control
set num_threads=1
save v(xdco.xring.a1p) v(xdco.xring.a1n) v(xdco.xring.rn) v(VDD) @m.xdco.xring.xs1a.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1a.xm7.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1a.xm5.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xdco.xring.xs1b.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1b.xm7.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1b.xm5.msky130_fd_pr__pfet_01v8_lvt[gds]
alter iswing dc = 60n
tran 20p 32n 0 20p
let wave = v(xdco.xring.a1p) - v(xdco.xring.a1n)
let swing = v(VDD) - v(xdco.xring.rn)
meas tran swing_ta_up when wave=0 rise=6
meas tran swing_tb_up when wave=0 rise=14
meas tran swing_up avg swing from=swing_ta_up to=swing_tb_up
alter iswing dc = -60n
tran 20p 32n 0 20p
let wave = v(xdco.xring.a1p) - v(xdco.xring.a1n)
let swing = v(VDD) - v(xdco.xring.rn)
meas tran swing_ta_down when wave=0 rise=6
meas tran swing_tb_down when wave=0 rise=14
meas tran swing_down avg swing from=swing_ta_down to=swing_tb_down
print swing_ta_up swing_tb_up swing_up swing_ta_down swing_tb_down swing_down
alter iswing dc = 0
tran 20p 140n 0 20p
wrdata ring_isf_wave.txt v(xdco.xring.a1p)-v(xdco.xring.a1n) @m.xdco.xring.xs1a.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1a.xm7.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1a.xm5.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xdco.xring.xs1b.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1b.xm7.msky130_fd_pr__nfet_01v8[gm] @m.xdco.xring.xs1b.xm5.msky130_fd_pr__pfet_01v8_lvt[gds]
.endc
.end
