* rodac pfd and time digitizer, one code for each reference period
* a run needs the corner header, the leaf cells and the kit's standard cells included ahead of this deck.
* benches/t2d.py adds them and sets the slot count, the times and the four edge lists below. the default
* lists give three slots: REF first by 100 ps, FB first by 100 ps, and CAL with CKV at 600 MHz. the chain
* runs to its end in none of them, so no stage crossing is printed
.param slots=3
.csparam slots={slots}
.csparam last_read=31n
.csparam stop=31.5n
.csparam hold=0.3n
.csparam chain_up=0
.csparam chain_dn=0
.option method=trap trtol=0.5 klu

vdd VDD 0 {vdd}
vss VSS 0 0

* stimulus
vref ref_src 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 11.1n 0 11.15n {vdd} 12.6n {vdd} 12.65n 0
+ 21n 0 21.05n {vdd} 22.5n {vdd} 22.55n 0)
vfb fb_src 0 pwl(0 0 1.1n 0 1.15n {vdd} 2.6n {vdd} 2.65n 0 11n 0 11.05n {vdd} 12.5n {vdd} 12.55n 0
+ 21n 0 21.05n {vdd} 22.5n {vdd} 22.55n 0)
vckv ckv_src 0 pulse(0 {vdd} 19.5n 50p 50p 783p 1.667n 7)
vcal cal_src 0 pwl(0 0 11.5n 0 11.55n {vdd} 21.5n {vdd} 21.55n 0)
vrst rst_src 0 pwl(0 0 0.5n 0 0.55n {vdd})

* kit buffers give every input a real edge and source impedance
* as in the top level, the PFD takes its own copy of the reference, so REF and FB see equal loads there
xdref ref_src VSS VSS VDD VDD ckref sky130_fd_sc_hd__buf_2
xdrefd ref_src VSS VSS VDD VDD ckref_d sky130_fd_sc_hd__buf_2
xdfb fb_src VSS VSS VDD VDD fb sky130_fd_sc_hd__buf_2
xdckv ckv_src VSS VSS VDD VDD ckv sky130_fd_sc_hd__buf_2
xdcal cal_src VSS VSS VDD VDD cal sky130_fd_sc_hd__buf_2
xdrst rst_src VSS VSS VDD VDD rst_n sky130_fd_sc_hd__buf_2

xpfd ckref_d fb VSS up dn VDD VSS rodac_pfd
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

.control
set num_threads=1
tran 1n $&stop
let half = v(vdd)[0] / 2
let code = (v(t0) gt half) + (v(t1) gt half) + (v(t2) gt half) + (v(t3) gt half) + (v(t4) gt half)
let code = code + (v(t5) gt half) + (v(t6) gt half) + (v(t7) gt half) + (v(t8) gt half) + (v(t9) gt half)
let code = code + (v(t10) gt half) + (v(t11) gt half) + (v(t12) gt half) + (v(t13) gt half) + (v(t14) gt half)
let code = code + (v(t15) gt half) + (v(t16) gt half) + (v(t17) gt half) + (v(t18) gt half) + (v(t19) gt half)
let code = code + (v(t20) gt half) + (v(t21) gt half) + (v(t22) gt half) + (v(t23) gt half) + (v(t24) gt half)
let code = code + (v(t25) gt half) + (v(t26) gt half) + (v(t27) gt half) + (v(t28) gt half) + (v(t29) gt half)
let code = code + (v(t30) gt half)
let lead = v(sign) gt half

* every slot opens with its first edge. its code is read at the next slot's first edge, or at last_read
* after the last slot, and again 300 ps later. the stop is the second edge, or the chain end if that comes
* first. a measure that fails leaves the value it was given before, zero, which the script takes as a
* missing figure
let slot = 1
while slot le slots
  let next = slot + 1
  let at_ref = 0
  let at_fb = 0
  let at_read = 0
  meas tran at_ref when v(ckref_d)=$&half rise=$&slot
  meas tran at_fb when v(fb)=$&half rise=$&slot
  if slot lt slots
    meas tran at_read when v(ckref_d)=$&half rise=$&next
    let at_next = 0
    meas tran at_next when v(fb)=$&half rise=$&next
    if at_next gt 0
      if at_next lt at_read
        let at_read = at_next
      end
    end
  else
    let at_read = last_read
  end
  let first = at_ref
  if at_fb lt at_ref
    let first = at_fb
  end
  let at_up = 0
  let at_dn = 0
  meas tran at_up when v(up)=$&half rise=1 td=$&first
  meas tran at_dn when v(dn)=$&half rise=1 td=$&first
  let stop = at_up
  if at_dn gt at_up
    let stop = at_dn
  end
  let at_end = 0
  meas tran at_end when v(xt2d.chain_end)=$&half rise=1 td=$&first
  if at_end gt 0
    if at_end lt stop
      let stop = at_end
    end
  end
  let read_code = -1
  let read_lead = -1
  let held_code = -1
  let held_lead = -1
  meas tran read_code find code at=$&at_read
  meas tran read_lead find lead at=$&at_read
  let late = at_read + hold
  meas tran held_code find code at=$&late
  meas tran held_lead find lead at=$&late
  let at_clear = 0
  let at_write = 0
  let at_reset = 0
  let at_rearm = 0
  meas tran at_clear when v(up)=$&half fall=1 td=$&stop
  meas tran at_write when v(xt2d.cap_p)=$&half fall=1 td=$&stop
  meas tran at_reset when v(xt2d.en)=$&half fall=1 td=$&stop
  if at_reset gt 0
    meas tran at_rearm when v(xt2d.en)=$&half rise=1 td=$&at_reset
  end

  * the freeze must close the sign and chain snapshots before the arbiter lets go, and before the start
  * falls back into the chain. each is taken after this measurement's own arbiter decision and start,
  * because a calibration can still be running when the next slot opens. the loser's output can dip and
  * recover while the arbiter resolves, so the release is the later rise that comes before both are high
  let at_busy = 0
  let at_idle = 0
  let at_freeze = 0
  let at_release = 0
  let at_release_up = 0
  let at_release_dn = 0
  let at_start = 0
  let at_unstart = 0
  meas tran at_busy when v(xt2d.pending)=$&half rise=1 td=$&first
  if at_busy gt 0
    meas tran at_idle when v(xt2d.pending)=$&half fall=1 td=$&at_busy
    meas tran at_freeze when v(xt2d.freeze)=$&half rise=1 td=$&at_busy
    meas tran at_release_up when v(xt2d.won_up)=$&half rise=1 td=$&at_busy
    meas tran at_release_dn when v(xt2d.won_dn)=$&half rise=1 td=$&at_busy
  end
  if at_idle gt 0
    if at_release_up le at_idle
      let at_release = at_release_up
    end
    if at_release_dn le at_idle
      if at_release_dn gt at_release
        let at_release = at_release_dn
      end
    end
  end
  meas tran at_start when v(xt2d.n0)=$&half rise=1 td=$&first
  if at_start gt 0
    meas tran at_unstart when v(xt2d.n0)=$&half fall=1 td=$&at_start
  end

  * echo prints six digits, 1 ps late in the run, so times go out from the slot's REF edge
  let base = at_ref
  let at_ref = at_ref - base
  let at_fb = at_fb - base
  let at_up = at_up - base
  let at_dn = at_dn - base
  let stop = stop - base
  let at_read = at_read - base
  let at_clear = at_clear - base
  let at_write = at_write - base
  let at_reset = at_reset - base
  let at_rearm = at_rearm - base
  let at_freeze = at_freeze - base
  let at_release = at_release - base
  let at_unstart = at_unstart - base
  echo "slot_$&slot base = $&base ref = $&at_ref fb = $&at_fb up = $&at_up dn = $&at_dn stop = $&stop read = $&at_read code = $&read_code sign = $&read_lead held = $&held_code held_sign = $&held_lead clear = $&at_clear write = $&at_write reset = $&at_reset rearm = $&at_rearm freeze = $&at_freeze release = $&at_release unstart = $&at_unstart"
  let slot = slot + 1
end

* stage crossings after the first edge of the two slots that run the chain to its end, one each way,
* from the same REF edge as the slot's own times
let side = 0
while side lt 2
  let slot = chain_up
  if side eq 1
    let slot = chain_dn
  end
  if slot gt 0
    let at_base = 0
    meas tran at_base when v(ckref_d)=$&half rise=$&slot
    let at_first = 0
    meas tran at_first when v(xt2d.n0)=$&half rise=$&slot
    let stage = 1
    while stage le 31
      let at_cross = 0
      if stage % 2 eq 1
        meas tran at_cross when v(xt2d.n$&stage)=$&half fall=1 td=$&at_first
      else
        meas tran at_cross when v(xt2d.n$&stage)=$&half rise=1 td=$&at_first
      end
      let at_cross = at_cross - at_base
      echo "slot_$&slot stage_$&stage = $&at_cross"
      let stage = stage + 1
    end
  end
  let side = side + 1
end
.endc
.end
