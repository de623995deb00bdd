rodac divide-by-2 duty cycle, 800 MHz in, loaded by divide-by-L at L = 1
.option method=trap klu

vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* oscillator clock through kit buffers
vck ck_src 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)
xbck1 ck_src 0 0 vdd vdd ck_mid sky130_fd_sc_hd__buf_2
xbck2 ck_mid 0 0 vdd vdd ckv sky130_fd_sc_hd__buf_2

xdiv2 ckv ckout ckd vdd 0 rodac_div2
cout ckout 0 200f

* divide-by-L at L = 1, enabled, select and enable from kit buffers
vls ls_src 0 0
ven en_src 0 {vdd}
xbls0 ls_src 0 0 vdd vdd ls0 sky130_fd_sc_hd__buf_2
xbls1 ls_src 0 0 vdd vdd ls1 sky130_fd_sc_hd__buf_2
xben en_src 0 0 vdd vdd adc_en sky130_fd_sc_hd__buf_2
xdivl ckd ls0 ls1 adc_en ckadc vdd 0 rodac_divl
cadc ckadc 0 200f

.control
set num_threads=1
* four output periods once the start-up has passed
tran 0.2p 21n 0 25p
let level = v(half)[0]
meas tran ckout_first when v(ckout)=$&level rise=4
meas tran ckout_last when v(ckout)=$&level rise=8
linearize v(ckout)
let high = v(ckout) gt tran1.level
let span = (time ge tran1.ckout_first) and (time lt tran1.ckout_last)
let duty_pct = 100 * mean(high * span) / mean(span)
print duty_pct
.endc
.end
