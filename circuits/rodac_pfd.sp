.subckt rodac_pfd CKREF FB RESTART UP DN VDD VSS

* phase flip-flops
xup CKREF VDD reset_b VSS VSS VDD VDD UP sky130_fd_sc_hd__dfrtp_2  ; x2 drive for the t2d inputs and route
xdn FB VDD reset_b VSS VSS VDD VDD DN sky130_fd_sc_hd__dfrtp_2

* reset path
* no delay cell: the nand and the o21ba with the flip-flops' own reset time keep both outputs high
* together for more than 250 ps at ff, so small errors reach the t2d instead of falling into a dead zone,
* and the reset at ss ends early enough for a reference edge 1.4 ns after FB
xboth UP DN VSS VSS VDD VDD both_b sky130_fd_sc_hd__nand2_1

* the reset ends as soon as either output falls, so an edge that comes soon after the later edge is kept.
* held in reset while the divider restarts, so no reference edge leaves UP pending for the first FB edge
xreset both_b both_b hold VSS VSS VDD VDD reset_b sky130_fd_sc_hd__o21ba_1  ; both inputs tied, one path

* release on the falling reference edge after restart falls: the logic drops restart just after a rising
* edge, which would race the dithered edge here; the next rising edge is the first measured
xrestart_b RESTART VSS VSS VDD VDD restart_b sky130_fd_sc_hd__inv_1
xhold CKREF VDD restart_b VDD VSS VSS VDD VDD run hold sky130_fd_sc_hd__dfbbn_1  ; falling edge, reset by restart
xhold_fb FB VDD restart_b VDD VSS VSS VDD VDD run_fb hold_fb sky130_fd_sc_hd__dfbbn_1  ; same clock load on fb

* wire loads
cw_both_b both_b VSS 1f
cw_reset_b reset_b VSS 3f
cw_hold hold VSS 2f
.ends
