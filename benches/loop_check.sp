* rodac ten-cycle check: every analog block on transistors, logic in d_cosim
* the including deck sets m, band, fine, gain, test, edges, ka, kb, step_late and step_early, and
* includes the register program (loop_writes.sp) after this deck

.param tref=10n ref_delay=2n edge_rise=100p

* reference: three pulse trains in series, each later by its step
vref_a ref_src ref_ab pulse(0 {vdd} {ref_delay - edge_rise / 2} {edge_rise} {edge_rise} {tref / 2 - edge_rise}
+ {tref} {ka})
vref_b ref_ab ref_bc pulse(0 {vdd} {ref_delay + ka * tref + step_late - edge_rise / 2} {edge_rise} {edge_rise}
+ {tref / 2 - edge_rise} {tref} {kb - ka})
vref_c ref_bc 0 pulse(0 {vdd} {ref_delay + kb * tref + step_late + step_early - edge_rise / 2} {edge_rise}
+ {edge_rise} {tref / 2 - edge_rise} {tref} {edges - kb})
rref ref_src REF_IN 50

xtop VDD VSS REF_IN RST_N REG_ADDR0 REG_ADDR1 REG_ADDR2 REG_ADDR3
+ REG_WDATA0 REG_WDATA1 REG_WDATA2 REG_WDATA3 REG_WDATA4 REG_WDATA5 REG_WDATA6 REG_WDATA7 REG_WE
+ REG_RDATA0 REG_RDATA1 REG_RDATA2 REG_RDATA3 REG_RDATA4 REG_RDATA5 REG_RDATA6 REG_RDATA7
+ CKOUT CKADC LOCK rodac_top

* loads: the outputs' 200 fF, a kit input on each read line and on LOCK
cload_ckout CKOUT 0 200f
cload_ckadc CKADC 0 200f
xload_rd0 REG_RDATA0 VSS VSS VDD VDD rd0 sky130_fd_sc_hd__buf_1
xload_rd1 REG_RDATA1 VSS VSS VDD VDD rd1 sky130_fd_sc_hd__buf_1
xload_rd2 REG_RDATA2 VSS VSS VDD VDD rd2 sky130_fd_sc_hd__buf_1
xload_rd3 REG_RDATA3 VSS VSS VDD VDD rd3 sky130_fd_sc_hd__buf_1
xload_rd4 REG_RDATA4 VSS VSS VDD VDD rd4 sky130_fd_sc_hd__buf_1
xload_rd5 REG_RDATA5 VSS VSS VDD VDD rd5 sky130_fd_sc_hd__buf_1
xload_rd6 REG_RDATA6 VSS VSS VDD VDD rd6 sky130_fd_sc_hd__buf_1
xload_rd7 REG_RDATA7 VSS VSS VDD VDD rd7 sky130_fd_sc_hd__buf_1
xload_lock LOCK VSS VSS VDD VDD lock_q sky130_fd_sc_hd__buf_1

vdd VDD 0 {vdd}
vss VSS 0 0

* a transistor ring needs about 50 steps a cycle, 33 ps at 600 MHz
.tran 33p {ref_delay + edges * tref}
* the simulator holds the symmetric ring at its symmetric operating point for good; 10 nA into
* one node stands in for the mismatch and noise that start it on silicon
isym 0 xtop.xdco.xring.a1p dc 10n
.option method=trap bypass=1 klu
.save v(xtop.ckv) v(xtop.fb) v(xtop.ckref) v(xtop.ckref_d) v(xtop.restart) v(xtop.cal) v(CKOUT) v(CKADC)
+ v(LOCK) v(REG_RDATA0) v(REG_RDATA1) v(REG_RDATA2) v(REG_RDATA3) v(REG_RDATA4) v(REG_RDATA5)
+ v(REG_RDATA6) v(REG_RDATA7) i(vdd) v(xtop.xdco.vpb) v(xtop.xdco.vnb) v(xtop.xdco.vref)

.control
set num_threads=1
* xspice lowers trtol to 1 for the whole circuit unless told otherwise
set xtrtol=7
* profile: the operating point, the set-up to the divider's release, then the steps
stop when time > 1p
run
rusage everything
delete all
stop when time > 200n
resume
rusage everything
delete all
resume
rusage everything
set wr_singlescale
set wr_vecnames
wrdata check.txt v(xtop.ckv) v(xtop.fb) v(xtop.ckref) v(xtop.ckref_d) v(xtop.restart) v(xtop.cal)
+ v(CKOUT) v(CKADC) v(LOCK) v(REG_RDATA0) v(REG_RDATA1) v(REG_RDATA2) v(REG_RDATA3) v(REG_RDATA4)
+ v(REG_RDATA5) v(REG_RDATA6) v(REG_RDATA7) i(vdd) v(xtop.xdco.vpb) v(xtop.xdco.vnb) v(xtop.xdco.vref)
eprvcd xtop.d_restart xtop.d_cal xtop.d_lock xtop.d_sign xtop.d_dit0 xtop.d_dit1 xtop.d_dit2 xtop.d_b0
+ xtop.d_b1 xtop.d_b2 xtop.d_b3
+ xtop.d_b4 xtop.d_b5 xtop.d_b6 xtop.d_b7 xtop.d_b8 xtop.d_b9 xtop.d_b10 xtop.d_b11 xtop.d_b12
+ xtop.d_b13 xtop.d_b14 xtop.d_f0 xtop.d_f1 xtop.d_f2 xtop.d_f3 xtop.d_f4 xtop.d_f5 xtop.d_f6
+ xtop.d_f7 xtop.d_f8 xtop.d_f9 xtop.d_f10 xtop.d_f11 xtop.d_f12 xtop.d_f13 xtop.d_f14 xtop.d_f15
+ xtop.d_f16 xtop.d_f17 xtop.d_f18 xtop.d_f19 xtop.d_f20 xtop.d_f21 xtop.d_f22 xtop.d_f23 xtop.d_f24
+ xtop.d_f25 xtop.d_f26 xtop.d_f27 xtop.d_f28 xtop.d_f29 xtop.d_f30 xtop.d_fbin0 xtop.d_fbin1
+ xtop.d_fbin2 xtop.d_fbin3 xtop.d_fbin4 xtop.d_t0 xtop.d_t1 xtop.d_t2 xtop.d_t3 xtop.d_t4 xtop.d_t5
+ xtop.d_t6 xtop.d_t7 xtop.d_t8 xtop.d_t9 xtop.d_t10 xtop.d_t11 xtop.d_t12 xtop.d_t13 xtop.d_t14
+ xtop.d_t15 xtop.d_t16 xtop.d_t17 xtop.d_t18 xtop.d_t19 xtop.d_t20 xtop.d_t21 xtop.d_t22 xtop.d_t23
+ xtop.d_t24 xtop.d_t25 xtop.d_t26 xtop.d_t27 xtop.d_t28 xtop.d_t29 xtop.d_t30 > check.vcd
.endc
