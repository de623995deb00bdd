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

* sense outputs, noiseless: ring current as the sum of its equal sink resistor voltages, dac current as the diode's
bring iring 0 v = v(xdco.xring.xs1.xt1.s) + v(xdco.xring.xs1.xt2.s) + v(xdco.xring.xs1.xt3.s) + v(xdco.xring.xs1.xt4.s) + v(xdco.xring.xs1.xl1.s) + v(xdco.xring.xs1.xl2.s)
+ + v(xdco.xring.xs2.xt1.s) + v(xdco.xring.xs2.xt2.s) + v(xdco.xring.xs2.xt3.s) + v(xdco.xring.xs2.xt4.s) + v(xdco.xring.xs2.xl1.s) + v(xdco.xring.xs2.xl2.s)
+ + v(xdco.xring.xs3.xt1.s) + v(xdco.xring.xs3.xt2.s) + v(xdco.xring.xs3.xt3.s) + v(xdco.xring.xs3.xt4.s) + v(xdco.xring.xs3.xl1.s) + v(xdco.xring.xs3.xl2.s)
+ + v(xdco.xring.xsr.xt1.s) + v(xdco.xring.xsr.xt2.s) + v(xdco.xring.xsr.xt3.s) + v(xdco.xring.xsr.xt4.s) + v(xdco.xring.xsr.xl1.s) + v(xdco.xring.xsr.xl2.s) 
bdac idac 0 v = v(xdco.xring.xmd1.s) + v(xdco.xring.xmd2.s)

* the default sparse solver stays here, because klu breaks .noise
.control
set num_threads=1
op
let ring_dc = v(iring)
let dac_dc = v(idac)
let node_v = v(xdco.idac)
print ring_dc dac_dc node_v
noise v(iring) vdd dec 10 1k 100meg
setplot noise1
wrdata ring_noise_ring.txt onoise_spectrum
noise v(idac) vdd dec 10 1k 100meg
setplot noise3
wrdata ring_noise_dac.txt onoise_spectrum
.endc
.end
