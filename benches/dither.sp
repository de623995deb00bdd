rodac dither delay against the t2d stage delay
* run by hand in a folder that holds a corner's header.spice and cells.spice
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* a tight truncation tolerance keeps each step within 0.02 ps of a run with 1 ps time steps, at a fifth
* of its cpu time
.option method=trap reltol=1e-4 trtol=0.1

vsup vdd 0 {vdd}
vdut vdut 0 {vdd}
vhalf half 0 {vdd/2}

* 50 ohm reference source with 100 ps edges
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_src ref_in 50
xdut ref_in dit0 dit1 dit2 ckref ckref_d vdut 0 rodac_refbuf

* logic clock loads: restart flip-flop, clock buffer, t2d calibration mask
xrst ckref vdd vdd 0 0 vdd vdd q_rst sky130_fd_sc_hd__dfrtp_1
xclk ckref 0 0 vdd vdd clk_tree sky130_fd_sc_hd__buf_2
xmask ckref vdd vdd 0 0 vdd vdd q_mask sky130_fd_sc_hd__dfrtn_1
cw_ckref ckref 0 30f

* pfd clock pin and 50 um of route
xpfd ckref_d vdd vdd 0 0 vdd vdd up sky130_fd_sc_hd__dfrtp_2
cw_ckref_d ckref_d 0 8f

* dither code from kit buffers, changing 0.4 ns after each rising reference edge as the logic's
* flip-flops do. codes by edge: 0 0 4 2 6 1 5 3 7 0. edges 2 to 9 carry the running order, and edge 10
* gives code 0 the last code as its predecessor
vdit0 dit0_src 0 pwl(0 0 41.4n 0 41.5n {vdd} 81.4n {vdd} 81.5n 0)
vdit1 dit1_src 0 pwl(0 0 21.4n 0 21.5n {vdd} 41.4n {vdd} 41.5n 0 61.4n 0 61.5n {vdd} 81.4n {vdd} 81.5n 0)
vdit2 dit2_src 0 pwl(0 0 11.4n 0 11.5n {vdd} 21.4n {vdd} 21.5n 0 31.4n 0 31.5n {vdd} 41.4n {vdd} 41.5n 0
+ 51.4n 0 51.5n {vdd} 61.4n {vdd} 61.5n 0 71.4n 0 71.5n {vdd} 81.4n {vdd} 81.5n 0)
xbdit0 dit0_src 0 0 vdd vdd dit0 sky130_fd_sc_hd__buf_2
xbdit1 dit1_src 0 0 vdd vdd dit1 sky130_fd_sc_hd__buf_2
xbdit2 dit2_src 0 0 vdd vdd dit2 sky130_fd_sc_hd__buf_2
cw_dit0 dit0 0 15f
cw_dit1 dit1 0 15f
cw_dit2 dit2 0 15f

* t2d linear stages 1 to 8 on the measured edge: odd nodes fall through the footer, even nodes rise
* through the header, snapshots tracking
vchain chain_src 0 pulse(0 {vdd} 2n 100p 100p 3n 1)
rchain chain_src c0 50
xmfooter vssv vdd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xmheader vddv 0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
cw_vssv vssv 0 16f
cw_vddv vddv 0 16f
xc1 c0 c1 vdd 0 vdd vssv vdd 0 rodac_t2d_stage up=0.42
xc2 c1 c2 vdd 0 vddv 0 vdd 0 rodac_t2d_stage down=0.42
xc3 c2 c3 vdd 0 vdd vssv vdd 0 rodac_t2d_stage up=0.44
xc4 c3 c4 vdd 0 vddv 0 vdd 0 rodac_t2d_stage down=0.42
xc5 c4 c5 vdd 0 vdd vssv vdd 0 rodac_t2d_stage up=0.57
xc6 c5 c6 vdd 0 vddv 0 vdd 0 rodac_t2d_stage down=0.42
xc7 c6 c7 vdd 0 vdd vssv vdd 0 rodac_t2d_stage up=0.74
xc8 c7 c8 vdd 0 vddv 0 vdd 0 rodac_t2d_stage down=0.42
xf2 c2 x2 0 vdd vdd 0 rodac_t2d_snapshot
xf3 c3 x3 0 vdd vdd 0 rodac_t2d_snapshot
xf4 c4 x4 0 vdd vdd 0 rodac_t2d_snapshot
xf5 c5 x5 0 vdd vdd 0 rodac_t2d_snapshot
xf6 c6 x6 0 vdd vdd 0 rodac_t2d_snapshot
xf7 c7 x7 0 vdd vdd 0 rodac_t2d_snapshot

.control
set num_threads=1
tran 1p 92n 0 20p
let level = v(half)[0]

* every reference edge: delay and the code it carried
let edge = 1
while edge le 10
  meas tran delay trig v(ckref) val=$&level rise=$&edge targ v(ckref_d) val=$&level rise=$&edge
  meas tran code0 find v(dit0) when v(ckref)=$&level rise=$&edge
  meas tran code1 find v(dit1) when v(ckref)=$&level rise=$&edge
  meas tran code2 find v(dit2) when v(ckref)=$&level rise=$&edge
  echo "delay_$&edge = $&delay"
  echo "dit0_$&edge = $&code0"
  echo "dit1_$&edge = $&code1"
  echo "dit2_$&edge = $&code2"
  let delay = -1
  let code0 = -1
  let code1 = -1
  let code2 = -1
  let edge = edge + 1
end

* t2d stage delay over two falling and two rising stages
meas tran chain_span trig v(c2) val=$&level rise=1 targ v(c6) val=$&level rise=1
echo "chain_span = $&chain_span"

* reference buffer supply over eight running cycles
meas tran supply avg i(vdut) from=11n to=91n
echo "supply = $&supply"
* pfd clock edge
let low = 0.2 * level
let high = 1.8 * level
meas tran ckref_d_slew trig v(ckref_d) val=$&low rise=5 targ v(ckref_d) val=$&high rise=5
echo "ckref_d_slew = $&ckref_d_slew"
.endc
.end
