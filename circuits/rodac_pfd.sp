.subckt rodac_pfd CKREF FB RESTART UP DN VDD VSS

* phase flip-flops
xup CKREF VDD reset_b VSS VSS VDD VDD UP sky130_fd_sc_hd__dfrtp_2  ; x2 drive for the t2d inputs and route
xdn FB VDD reset_b VSS VSS VDD VDD DN sky130_fd_sc_hd__dfrtp_2

* reset path
* the delay cell keeps both outputs high together for more than 250 ps at ff, so small errors reach the
* t2d instead of falling into a dead zone. dlygate4sd3_1 is avoided because its 0.42/0.5 um hvt device
* has no valid model bin at ss
xboth UP DN VSS VSS VDD VDD both_b sky130_fd_sc_hd__nand2_1
xdelay both_b VSS VSS VDD VDD delay sky130_fd_sc_hd__clkdlybuf4s25_1

* the reset is taken from the delayed and the undelayed product, so it ends as soon as both outputs have
* fallen instead of one delay cell later. an edge that comes soon after the later edge is then kept.
* held in reset while the divider restarts, so no reference edge leaves UP pending for the first FB edge
xreset delay both_b RESTART VSS VSS VDD VDD reset_b sky130_fd_sc_hd__o21ba_2  ; drives both reset pins

* wire loads
cw_both_b both_b VSS 1f
cw_delay delay VSS 1f
cw_reset_b reset_b VSS 3f
.ends
