rodac divide-by-2 and divide-by-L supply current at 600 MHz in, L = 1
.option method=trap klu

vsup vdd 0 {vdd}
vdiv2 vdiv2 0 {vdd}
vdivl vdivl 0 {vdd}

* oscillator clock through a kit buffer
vck ck_src 0 pulse(0 {vdd} 0.2n 40p 40p 793p 1.6667n)
xbck ck_src 0 0 vdd vdd ckv sky130_fd_sc_hd__buf_2

xdiv2 ckv ckout ckd vdiv2 0 rodac_div2
cout ckout 0 200f

* divide-by-L at L = 1, enabled
vls ls_src 0 0
ven en_src 0 {vdd}
xbls0 ls_src 0 0 vdd vdd ls0 sky130_fd_sc_hd__buf_2
xbls1 ls_src 0 0 vdd vdd ls1 sky130_fd_sc_hd__buf_2
xben en_src 0 0 vdd vdd adc_en sky130_fd_sc_hd__buf_2
xdivl ckd ls0 ls1 adc_en ckadc vdivl 0 rodac_divl
cadc ckadc 0 200f

.control
set num_threads=1
save ckout ckadc vdiv2#branch vdivl#branch
* twelve input periods after the enable has passed the retiming flip-flops
tran 33p 32n uic
meas tran div2_idd avg vdiv2#branch from=12n to=32n
meas tran divl_idd avg vdivl#branch from=12n to=32n

* the same with the 200 fF loads taken off, for the share of the output loads
alter cout 1f
alter cadc 1f
tran 33p 32n uic
meas tran div2_idd_light avg vdiv2#branch from=12n to=32n
meas tran divl_idd_light avg vdivl#branch from=12n to=32n
.endc
.end
