rodac ring current noise at one band and fine code
.param band=6 fine=512 fine_step=0 t_step=1
.include dco_lines.sp

vdd VDD 0 dc {vdd} ac 1
xdco B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 FB0 FB1 FB2 FB3 FB4 CKV VDD 0 rodac_dco

* ckv load: divide-by-M, divide-by-2 and T2D clock pins
xload0 CKV 0 VDD 0 0 VDD VDD q_load0 sky130_fd_sc_hd__dfrtp_1
xload1 CKV 0 VDD 0 0 VDD VDD q_load1 sky130_fd_sc_hd__dfrtp_1
xload2 CKV 0 VDD 0 0 VDD VDD q_load2 sky130_fd_sc_hd__dfrtp_1
cw_ckv CKV 0 20f

* sense outputs, noiseless: ring current as the sum of its equal sink resistor voltages, dac current as the diode's;
* the swing is read at the replica's low level, which the ring's loads follow
bring iring 0 v = v(xdco.xring.xs1a.xt1.s) + v(xdco.xring.xs1a.xt2.s) + v(xdco.xring.xs1a.xt3.s) + v(xdco.xring.xs1a.xt4.s) + v(xdco.xring.xs1a.xl1.s) + v(xdco.xring.xs1a.xl2.s)
+ + v(xdco.xring.xs1b.xt1.s) + v(xdco.xring.xs1b.xt2.s) + v(xdco.xring.xs1b.xt3.s) + v(xdco.xring.xs1b.xt4.s) + v(xdco.xring.xs1b.xl1.s) + v(xdco.xring.xs1b.xl2.s)
+ + v(xdco.xring.xs2a.xt1.s) + v(xdco.xring.xs2a.xt2.s) + v(xdco.xring.xs2a.xt3.s) + v(xdco.xring.xs2a.xt4.s) + v(xdco.xring.xs2a.xl1.s) + v(xdco.xring.xs2a.xl2.s)
+ + v(xdco.xring.xs2b.xt1.s) + v(xdco.xring.xs2b.xt2.s) + v(xdco.xring.xs2b.xt3.s) + v(xdco.xring.xs2b.xt4.s) + v(xdco.xring.xs2b.xl1.s) + v(xdco.xring.xs2b.xl2.s)
+ + v(xdco.xring.xs3a.xt1.s) + v(xdco.xring.xs3a.xt2.s) + v(xdco.xring.xs3a.xt3.s) + v(xdco.xring.xs3a.xt4.s) + v(xdco.xring.xs3a.xl1.s) + v(xdco.xring.xs3a.xl2.s)
+ + v(xdco.xring.xs3b.xt1.s) + v(xdco.xring.xs3b.xt2.s) + v(xdco.xring.xs3b.xt3.s) + v(xdco.xring.xs3b.xt4.s) + v(xdco.xring.xs3b.xl1.s) + v(xdco.xring.xs3b.xl2.s)
+ + v(xdco.xring.xsr.xt1.s) + v(xdco.xring.xsr.xt2.s) + v(xdco.xring.xsr.xt3.s) + v(xdco.xring.xsr.xt4.s) + v(xdco.xring.xsr.xl1.s) + v(xdco.xring.xsr.xl2.s)
bdac idac 0 v = v(xdco.xring.xmd1.s) + v(xdco.xring.xmd2.s) + v(xdco.xring.xmd3.s) + v(xdco.xring.xmd4.s) + v(xdco.xring.xmd5.s) + v(xdco.xring.xmd6.s) + v(xdco.xring.xmd7.s) + v(xdco.xring.xmd8.s)

* the default sparse solver stays here, because klu breaks .noise
.control
set num_threads=1
op
let ring_dc = v(iring)
let dac_dc = v(idac)
let node_v = v(xdco.idac)
let swing_dc = v(VDD) - v(xdco.xring.rn)
print ring_dc dac_dc node_v swing_dc
noise v(iring) vdd dec 10 1k 100meg
setplot noise1
wrdata ring_noise_ring.txt onoise_spectrum
noise v(idac) vdd dec 10 1k 100meg
setplot noise3
wrdata ring_noise_dac.txt onoise_spectrum
noise v(xdco.xring.rn) vdd dec 10 1k 100meg
setplot noise5
wrdata ring_noise_swing.txt onoise_spectrum
.endc
.end
