rodac divide-by-L select changes with the clock gate closed around them
.option method=trap klu

* CKD a little off the locked 400 MHz, so that the enable edges meet many CKADC phases
.param fckd=390e6
* logic outputs change 0.35 ns after a CKREF edge; windows in reference cycles, L = 1, 8, 2
* The select moves 8 cycles after the enable falls, half the logic's wait but still past the three
* CKADC periods that the gate takes to close at L = 8, and the gate opens again one cycle later.
.param tref=10n tlogic=1.35n
.param on0={tlogic+1*tref} off0={tlogic+4*tref}
.param on1={tlogic+13*tref} off1={tlogic+18*tref}
.param on2={tlogic+27*tref} off2={tlogic+30*tref}
.param sel1={tlogic+12*tref} sel2={tlogic+26*tref}
.param tstop={off2+2*tref}
.csparam fckd={fckd} on0={on0} off0={off0} on1={on1} off1={off1} on2={on2} off2={off2} tstop={tstop}

vsup vdd 0 {vdd}
vdut vdut 0 {vdd}

* divide-by-2 copy through a kit buffer
vck ck_src 0 pulse(0 {vdd} 0.3n 40p 40p {0.5/fckd-40p} {1/fckd})
xbck ck_src 0 0 vdd vdd ckd sky130_fd_sc_hd__buf_2

* enable and select from the logic through kit buffers
ven en_src 0 pwl(0 0 {on0} 0 {on0+50p} {vdd} {off0} {vdd} {off0+50p} 0
+ {on1} 0 {on1+50p} {vdd} {off1} {vdd} {off1+50p} 0
+ {on2} 0 {on2+50p} {vdd} {off2} {vdd} {off2+50p} 0)
vls0 ls0_src 0 pwl(0 0 {sel1} 0 {sel1+50p} {vdd})
vls1 ls1_src 0 pwl(0 0 {sel1} 0 {sel1+50p} {vdd} {sel2} {vdd} {sel2+50p} 0)
xben en_src 0 0 vdd vdd adc_en sky130_fd_sc_hd__buf_2
xbls0 ls0_src 0 0 vdd vdd ls0 sky130_fd_sc_hd__buf_2
xbls1 ls1_src 0 0 vdd vdd ls1 sky130_fd_sc_hd__buf_2

xdivl ckd ls0 ls1 adc_en ckadc vdut 0 rodac_divl
cadc ckadc 0 200f

.control
set num_threads=1
save ckadc
let tstep = 1 / fckd / 50
tran $&tstep $&tstop uic
wrdata divl_ckadc.txt v(ckadc)
echo divl_ckd_hz = $&fckd
echo divl_on_0 = $&on0
echo divl_off_0 = $&off0
echo divl_lsel_0 = 0
echo divl_on_1 = $&on1
echo divl_off_1 = $&off1
echo divl_lsel_1 = 3
echo divl_on_2 = $&on2
echo divl_off_2 = $&off2
echo divl_lsel_2 = 1
.endc
.end
