* rodac pfd and time digitizer, one code for each reference period
* benches/t2d.py runs this deck in ngspice sessions that each load it once: it replaces the four edge lists below
* for each pass, sets stop and passfile, and reads the ports' waveforms back from the pass file. run
* alone, the default lists give REF first by 100 ps, FB first by 100 ps, and CAL with CKV at 600 MHz
.option method=trap trtol=0.5 klu

vdd VDD 0 {vdd}
vss VSS 0 0

* stimulus
vref ref_src 0 pwl(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 13n {vdd} 13.05n 0 20.1n 0 20.15n {vdd} 23.1n {vdd} 23.15n 0
+ 30n 0 30.05n {vdd} 33n {vdd} 33.05n 0)
vfb fb_src 0 pwl(0 0 10.1n 0 10.15n {vdd} 11.1n {vdd} 11.15n 0 20n 0 20.05n {vdd} 21n {vdd} 21.05n 0
+ 30n 0 30.05n {vdd} 31n {vdd} 31.05n 0)
vckv ckv_src 0 pwl(0 0 28.5n 0 28.55n {vdd} 29.33n {vdd} 29.38n 0 30.17n 0 30.22n {vdd} 31n {vdd} 31.05n 0
+ 31.83n 0 31.88n {vdd} 32.67n {vdd} 32.72n 0 33.5n 0 33.55n {vdd} 34.33n {vdd} 34.38n 0)
vcal cal_src 0 pwl(0 0 20.5n 0 20.55n {vdd} 30.4n {vdd} 30.45n 0)
vrst rst_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
* the pfd leaves its restart on the reference's falling edge, so a pulse at 3 ns releases it
vrestart restart_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* kit buffers give every input a real edge and source impedance
* as in the top level, the PFD takes its own copy of the reference, so REF and FB see equal loads there
xdref ref_src VSS VSS VDD VDD ckref sky130_fd_sc_hd__buf_2
xdrefd ref_src VSS VSS VDD VDD ckref_d sky130_fd_sc_hd__buf_2
xdfb fb_src VSS VSS VDD VDD fb sky130_fd_sc_hd__buf_2
xdckv ckv_src VSS VSS VDD VDD ckv sky130_fd_sc_hd__buf_2
xdcal cal_src VSS VSS VDD VDD cal sky130_fd_sc_hd__buf_2
xdrst rst_src VSS VSS VDD VDD rst_n sky130_fd_sc_hd__buf_2
xdrestart restart_src VSS VSS VDD VDD restart sky130_fd_sc_hd__buf_2

xpfd ckref_d fb restart up dn VDD VSS rodac_pfd
xt2d up dn ckv cal ckref rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 sign VDD VSS rodac_t2d

* the logic's input bridges, each loaded by a kit buffer
xl0 t0 VSS VSS VDD VDD l0 sky130_fd_sc_hd__buf_2
xl1 t1 VSS VSS VDD VDD l1 sky130_fd_sc_hd__buf_2
xl2 t2 VSS VSS VDD VDD l2 sky130_fd_sc_hd__buf_2
xl3 t3 VSS VSS VDD VDD l3 sky130_fd_sc_hd__buf_2
xl4 t4 VSS VSS VDD VDD l4 sky130_fd_sc_hd__buf_2
xl5 t5 VSS VSS VDD VDD l5 sky130_fd_sc_hd__buf_2
xl6 t6 VSS VSS VDD VDD l6 sky130_fd_sc_hd__buf_2
xl7 t7 VSS VSS VDD VDD l7 sky130_fd_sc_hd__buf_2
xl8 t8 VSS VSS VDD VDD l8 sky130_fd_sc_hd__buf_2
xl9 t9 VSS VSS VDD VDD l9 sky130_fd_sc_hd__buf_2
xl10 t10 VSS VSS VDD VDD l10 sky130_fd_sc_hd__buf_2
xl11 t11 VSS VSS VDD VDD l11 sky130_fd_sc_hd__buf_2
xl12 t12 VSS VSS VDD VDD l12 sky130_fd_sc_hd__buf_2
xl13 t13 VSS VSS VDD VDD l13 sky130_fd_sc_hd__buf_2
xl14 t14 VSS VSS VDD VDD l14 sky130_fd_sc_hd__buf_2
xl15 t15 VSS VSS VDD VDD l15 sky130_fd_sc_hd__buf_2
xl16 t16 VSS VSS VDD VDD l16 sky130_fd_sc_hd__buf_2
xl17 t17 VSS VSS VDD VDD l17 sky130_fd_sc_hd__buf_2
xl18 t18 VSS VSS VDD VDD l18 sky130_fd_sc_hd__buf_2
xl19 t19 VSS VSS VDD VDD l19 sky130_fd_sc_hd__buf_2
xl20 t20 VSS VSS VDD VDD l20 sky130_fd_sc_hd__buf_2
xl21 t21 VSS VSS VDD VDD l21 sky130_fd_sc_hd__buf_2
xl22 t22 VSS VSS VDD VDD l22 sky130_fd_sc_hd__buf_2
xl23 t23 VSS VSS VDD VDD l23 sky130_fd_sc_hd__buf_2
xl24 t24 VSS VSS VDD VDD l24 sky130_fd_sc_hd__buf_2
xl25 t25 VSS VSS VDD VDD l25 sky130_fd_sc_hd__buf_2
xl26 t26 VSS VSS VDD VDD l26 sky130_fd_sc_hd__buf_2
xl27 t27 VSS VSS VDD VDD l27 sky130_fd_sc_hd__buf_2
xl28 t28 VSS VSS VDD VDD l28 sky130_fd_sc_hd__buf_2
xl29 t29 VSS VSS VDD VDD l29 sky130_fd_sc_hd__buf_2
xl30 t30 VSS VSS VDD VDD l30 sky130_fd_sc_hd__buf_2
xls sign VSS VSS VDD VDD ls sky130_fd_sc_hd__buf_2

* only what the passes read, so a session of many passes stays small
.save v(vdd) v(ckref_d) v(fb) v(up) v(dn) v(sign) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9)
+ v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
+ v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let stop = 41e-9
set passfile = t2d_pass.txt
tran 1n $&stop

* the code word in two halves of 16 and 15 bits, each exact in the file's six digits, and the count
* of outputs that sit between the logic levels
let half = v(vdd)[0] / 2
let swing = 0.3 * v(vdd)[0]
let low = (v(t0) gt half) + 2 * (v(t1) gt half) + 4 * (v(t2) gt half) + 8 * (v(t3) gt half) + 16 * (v(t4) gt half) + 32 * (v(t5) gt half)
let low = low + 64 * (v(t6) gt half) + 128 * (v(t7) gt half) + 256 * (v(t8) gt half) + 512 * (v(t9) gt half) + 1024 * (v(t10) gt half) + 2048 * (v(t11) gt half)
let low = low + 4096 * (v(t12) gt half) + 8192 * (v(t13) gt half) + 16384 * (v(t14) gt half) + 32768 * (v(t15) gt half)
let high = (v(t16) gt half) + 2 * (v(t17) gt half) + 4 * (v(t18) gt half) + 8 * (v(t19) gt half) + 16 * (v(t20) gt half) + 32 * (v(t21) gt half)
let high = high + 64 * (v(t22) gt half) + 128 * (v(t23) gt half) + 256 * (v(t24) gt half) + 512 * (v(t25) gt half) + 1024 * (v(t26) gt half) + 2048 * (v(t27) gt half)
let high = high + 4096 * (v(t28) gt half) + 8192 * (v(t29) gt half) + 16384 * (v(t30) gt half)
let mid = (abs(v(t0) - half) lt swing) + (abs(v(t1) - half) lt swing) + (abs(v(t2) - half) lt swing) + (abs(v(t3) - half) lt swing) + (abs(v(t4) - half) lt swing) + (abs(v(t5) - half) lt swing)
let mid = mid + (abs(v(t6) - half) lt swing) + (abs(v(t7) - half) lt swing) + (abs(v(t8) - half) lt swing) + (abs(v(t9) - half) lt swing) + (abs(v(t10) - half) lt swing) + (abs(v(t11) - half) lt swing)
let mid = mid + (abs(v(t12) - half) lt swing) + (abs(v(t13) - half) lt swing) + (abs(v(t14) - half) lt swing) + (abs(v(t15) - half) lt swing) + (abs(v(t16) - half) lt swing) + (abs(v(t17) - half) lt swing)
let mid = mid + (abs(v(t18) - half) lt swing) + (abs(v(t19) - half) lt swing) + (abs(v(t20) - half) lt swing) + (abs(v(t21) - half) lt swing) + (abs(v(t22) - half) lt swing) + (abs(v(t23) - half) lt swing)
let mid = mid + (abs(v(t24) - half) lt swing) + (abs(v(t25) - half) lt swing) + (abs(v(t26) - half) lt swing) + (abs(v(t27) - half) lt swing) + (abs(v(t28) - half) lt swing) + (abs(v(t29) - half) lt swing)
let mid = mid + (abs(v(t30) - half) lt swing) + (abs(v(sign) - half) lt swing)
wrdata $passfile v(ckref_d) v(fb) v(up) v(dn) v(sign) low high mid
destroy all
.endc
.end
