* rodac ten-cycle check: every analog block on transistors, logic in d_cosim
* the including deck sets m, band, fine, edges, ka, kb, step_late and step_early

.param tref=10n ref_delay=2n edge_rise=100p
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

* reference: three pulse trains in series, each later by its step
vref_a ref_src ref_ab pulse(0 {vdd} {ref_delay - edge_rise / 2} {edge_rise} {edge_rise} {tref / 2 - edge_rise}
+ {tref} {ka})
vref_b ref_ab ref_bc pulse(0 {vdd} {ref_delay + ka * tref + step_late - edge_rise / 2} {edge_rise} {edge_rise}
+ {tref / 2 - edge_rise} {tref} {kb - ka})
vref_c ref_bc 0 pulse(0 {vdd} {ref_delay + kb * tref + step_late + step_early - edge_rise / 2} {edge_rise}
+ {edge_rise} {tref / 2 - edge_rise} {tref} {edges - kb})
rref ref_src REF_IN 50

* reset, then one register write a cycle: DIV, BAND, FINE_L, FINE_H, TEST (preset start), CTRL
* (enable); the bus then reads COUNT
.param data0={m} data1={band} data2={fine - 256 * floor(fine / 256)} data3={floor(fine / 256)} data4=2
+ data5=1 data6=0
.param addr0=1 addr1=3 addr2=4 addr3=5 addr4=8 addr5=0 addr6=6
.param write0={ref_delay + 2.5 * tref} write1={write0 + tref} write2={write1 + tref} write3={write2 + tref}
+ write4={write3 + tref} write5={write4 + tref} write6={write5 + tref}
vrst src_rst 0 pwl(0 0 {ref_delay + 1.5 * tref} 0 {ref_delay + 1.5 * tref + edge_rise} {vdd})
rrst src_rst RST_N 50
vwe src_we 0 pwl(0 0 {write0} 0 {write0 + edge_rise} {vdd} {write6} {vdd} {write6 + edge_rise} 0)
rwe src_we REG_WE 50
va0 src_a0 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(addr0, 1)}
+ {write1} {vdd * bit(addr0, 1)} {write1 + edge_rise} {vdd * bit(addr1, 1)}
+ {write2} {vdd * bit(addr1, 1)} {write2 + edge_rise} {vdd * bit(addr2, 1)}
+ {write3} {vdd * bit(addr2, 1)} {write3 + edge_rise} {vdd * bit(addr3, 1)}
+ {write4} {vdd * bit(addr3, 1)} {write4 + edge_rise} {vdd * bit(addr4, 1)}
+ {write5} {vdd * bit(addr4, 1)} {write5 + edge_rise} {vdd * bit(addr5, 1)}
+ {write6} {vdd * bit(addr5, 1)} {write6 + edge_rise} {vdd * bit(addr6, 1)})
ra0 src_a0 REG_ADDR0 50
va1 src_a1 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(addr0, 2)}
+ {write1} {vdd * bit(addr0, 2)} {write1 + edge_rise} {vdd * bit(addr1, 2)}
+ {write2} {vdd * bit(addr1, 2)} {write2 + edge_rise} {vdd * bit(addr2, 2)}
+ {write3} {vdd * bit(addr2, 2)} {write3 + edge_rise} {vdd * bit(addr3, 2)}
+ {write4} {vdd * bit(addr3, 2)} {write4 + edge_rise} {vdd * bit(addr4, 2)}
+ {write5} {vdd * bit(addr4, 2)} {write5 + edge_rise} {vdd * bit(addr5, 2)}
+ {write6} {vdd * bit(addr5, 2)} {write6 + edge_rise} {vdd * bit(addr6, 2)})
ra1 src_a1 REG_ADDR1 50
va2 src_a2 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(addr0, 4)}
+ {write1} {vdd * bit(addr0, 4)} {write1 + edge_rise} {vdd * bit(addr1, 4)}
+ {write2} {vdd * bit(addr1, 4)} {write2 + edge_rise} {vdd * bit(addr2, 4)}
+ {write3} {vdd * bit(addr2, 4)} {write3 + edge_rise} {vdd * bit(addr3, 4)}
+ {write4} {vdd * bit(addr3, 4)} {write4 + edge_rise} {vdd * bit(addr4, 4)}
+ {write5} {vdd * bit(addr4, 4)} {write5 + edge_rise} {vdd * bit(addr5, 4)}
+ {write6} {vdd * bit(addr5, 4)} {write6 + edge_rise} {vdd * bit(addr6, 4)})
ra2 src_a2 REG_ADDR2 50
va3 src_a3 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(addr0, 8)}
+ {write1} {vdd * bit(addr0, 8)} {write1 + edge_rise} {vdd * bit(addr1, 8)}
+ {write2} {vdd * bit(addr1, 8)} {write2 + edge_rise} {vdd * bit(addr2, 8)}
+ {write3} {vdd * bit(addr2, 8)} {write3 + edge_rise} {vdd * bit(addr3, 8)}
+ {write4} {vdd * bit(addr3, 8)} {write4 + edge_rise} {vdd * bit(addr4, 8)}
+ {write5} {vdd * bit(addr4, 8)} {write5 + edge_rise} {vdd * bit(addr5, 8)}
+ {write6} {vdd * bit(addr5, 8)} {write6 + edge_rise} {vdd * bit(addr6, 8)})
ra3 src_a3 REG_ADDR3 50
vwd0 src_wd0 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 1)}
+ {write1} {vdd * bit(data0, 1)} {write1 + edge_rise} {vdd * bit(data1, 1)}
+ {write2} {vdd * bit(data1, 1)} {write2 + edge_rise} {vdd * bit(data2, 1)}
+ {write3} {vdd * bit(data2, 1)} {write3 + edge_rise} {vdd * bit(data3, 1)}
+ {write4} {vdd * bit(data3, 1)} {write4 + edge_rise} {vdd * bit(data4, 1)}
+ {write5} {vdd * bit(data4, 1)} {write5 + edge_rise} {vdd * bit(data5, 1)}
+ {write6} {vdd * bit(data5, 1)} {write6 + edge_rise} {vdd * bit(data6, 1)})
rwd0 src_wd0 REG_WDATA0 50
vwd1 src_wd1 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 2)}
+ {write1} {vdd * bit(data0, 2)} {write1 + edge_rise} {vdd * bit(data1, 2)}
+ {write2} {vdd * bit(data1, 2)} {write2 + edge_rise} {vdd * bit(data2, 2)}
+ {write3} {vdd * bit(data2, 2)} {write3 + edge_rise} {vdd * bit(data3, 2)}
+ {write4} {vdd * bit(data3, 2)} {write4 + edge_rise} {vdd * bit(data4, 2)}
+ {write5} {vdd * bit(data4, 2)} {write5 + edge_rise} {vdd * bit(data5, 2)}
+ {write6} {vdd * bit(data5, 2)} {write6 + edge_rise} {vdd * bit(data6, 2)})
rwd1 src_wd1 REG_WDATA1 50
vwd2 src_wd2 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 4)}
+ {write1} {vdd * bit(data0, 4)} {write1 + edge_rise} {vdd * bit(data1, 4)}
+ {write2} {vdd * bit(data1, 4)} {write2 + edge_rise} {vdd * bit(data2, 4)}
+ {write3} {vdd * bit(data2, 4)} {write3 + edge_rise} {vdd * bit(data3, 4)}
+ {write4} {vdd * bit(data3, 4)} {write4 + edge_rise} {vdd * bit(data4, 4)}
+ {write5} {vdd * bit(data4, 4)} {write5 + edge_rise} {vdd * bit(data5, 4)}
+ {write6} {vdd * bit(data5, 4)} {write6 + edge_rise} {vdd * bit(data6, 4)})
rwd2 src_wd2 REG_WDATA2 50
vwd3 src_wd3 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 8)}
+ {write1} {vdd * bit(data0, 8)} {write1 + edge_rise} {vdd * bit(data1, 8)}
+ {write2} {vdd * bit(data1, 8)} {write2 + edge_rise} {vdd * bit(data2, 8)}
+ {write3} {vdd * bit(data2, 8)} {write3 + edge_rise} {vdd * bit(data3, 8)}
+ {write4} {vdd * bit(data3, 8)} {write4 + edge_rise} {vdd * bit(data4, 8)}
+ {write5} {vdd * bit(data4, 8)} {write5 + edge_rise} {vdd * bit(data5, 8)}
+ {write6} {vdd * bit(data5, 8)} {write6 + edge_rise} {vdd * bit(data6, 8)})
rwd3 src_wd3 REG_WDATA3 50
vwd4 src_wd4 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 16)}
+ {write1} {vdd * bit(data0, 16)} {write1 + edge_rise} {vdd * bit(data1, 16)}
+ {write2} {vdd * bit(data1, 16)} {write2 + edge_rise} {vdd * bit(data2, 16)}
+ {write3} {vdd * bit(data2, 16)} {write3 + edge_rise} {vdd * bit(data3, 16)}
+ {write4} {vdd * bit(data3, 16)} {write4 + edge_rise} {vdd * bit(data4, 16)}
+ {write5} {vdd * bit(data4, 16)} {write5 + edge_rise} {vdd * bit(data5, 16)}
+ {write6} {vdd * bit(data5, 16)} {write6 + edge_rise} {vdd * bit(data6, 16)})
rwd4 src_wd4 REG_WDATA4 50
vwd5 src_wd5 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 32)}
+ {write1} {vdd * bit(data0, 32)} {write1 + edge_rise} {vdd * bit(data1, 32)}
+ {write2} {vdd * bit(data1, 32)} {write2 + edge_rise} {vdd * bit(data2, 32)}
+ {write3} {vdd * bit(data2, 32)} {write3 + edge_rise} {vdd * bit(data3, 32)}
+ {write4} {vdd * bit(data3, 32)} {write4 + edge_rise} {vdd * bit(data4, 32)}
+ {write5} {vdd * bit(data4, 32)} {write5 + edge_rise} {vdd * bit(data5, 32)}
+ {write6} {vdd * bit(data5, 32)} {write6 + edge_rise} {vdd * bit(data6, 32)})
rwd5 src_wd5 REG_WDATA5 50
vwd6 src_wd6 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 64)}
+ {write1} {vdd * bit(data0, 64)} {write1 + edge_rise} {vdd * bit(data1, 64)}
+ {write2} {vdd * bit(data1, 64)} {write2 + edge_rise} {vdd * bit(data2, 64)}
+ {write3} {vdd * bit(data2, 64)} {write3 + edge_rise} {vdd * bit(data3, 64)}
+ {write4} {vdd * bit(data3, 64)} {write4 + edge_rise} {vdd * bit(data4, 64)}
+ {write5} {vdd * bit(data4, 64)} {write5 + edge_rise} {vdd * bit(data5, 64)}
+ {write6} {vdd * bit(data5, 64)} {write6 + edge_rise} {vdd * bit(data6, 64)})
rwd6 src_wd6 REG_WDATA6 50
vwd7 src_wd7 0 pwl(0 0
+ {write0} 0 {write0 + edge_rise} {vdd * bit(data0, 128)}
+ {write1} {vdd * bit(data0, 128)} {write1 + edge_rise} {vdd * bit(data1, 128)}
+ {write2} {vdd * bit(data1, 128)} {write2 + edge_rise} {vdd * bit(data2, 128)}
+ {write3} {vdd * bit(data2, 128)} {write3 + edge_rise} {vdd * bit(data3, 128)}
+ {write4} {vdd * bit(data3, 128)} {write4 + edge_rise} {vdd * bit(data4, 128)}
+ {write5} {vdd * bit(data4, 128)} {write5 + edge_rise} {vdd * bit(data5, 128)}
+ {write6} {vdd * bit(data5, 128)} {write6 + edge_rise} {vdd * bit(data6, 128)})
rwd7 src_wd7 REG_WDATA7 50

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
run
rusage everything
set wr_singlescale
set wr_vecnames
wrdata check.txt v(xtop.ckv) v(xtop.fb) v(xtop.ckref) v(xtop.ckref_d) v(xtop.restart) v(xtop.cal)
+ v(CKOUT) v(CKADC) v(LOCK) v(REG_RDATA0) v(REG_RDATA1) v(REG_RDATA2) v(REG_RDATA3) v(REG_RDATA4)
+ v(REG_RDATA5) v(REG_RDATA6) v(REG_RDATA7) i(vdd) v(xtop.xdco.vpb) v(xtop.xdco.vnb) v(xtop.xdco.vref)
eprvcd xtop.d_restart xtop.d_cal xtop.d_lock xtop.d_sign xtop.d_b0 xtop.d_b1 xtop.d_b2 xtop.d_b3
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
