rodac divide-by-M restart released through the synchronizer aperture
.option method=trap klu

vsup vdd 0 {vdd}
vdut vdut 0 {vdd}

* reference and the logic's restart flip-flop; each low pulse on setb asserts RESTART until the next REF edge
vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
xbref ref_src 0 0 vdd vdd ckref sky130_fd_sc_hd__buf_2
vsetb setb setb_1 pwl(0 0 0.4n 0 0.5n {vdd})
vassert setb_1 0 pulse(0 {-vdd} 1 100p 100p 300p 10n)
xrff ckref 0 setb 0 0 vdd vdd rq sky130_fd_sc_hd__dfstp_1
xbrst rq 0 0 vdd vdd restart sky130_fd_sc_hd__buf_2
cw_restart restart 0 10f

* oscillator clock through a kit buffer
* One pulse train a release, in series, so that the CKV phase can jump while the divider is held.
* A train that is not used starts after the run, so that it puts no breakpoints in it.
vck0 ck_src ck_1 pulse(0 {vdd} 0 40p 40p 793p 1.6667n)
vck1 ck_1 ck_2 pulse(0 {vdd} 1 40p 40p 793p 1.6667n)
vck2 ck_2 ck_3 pulse(0 {vdd} 1 40p 40p 793p 1.6667n)
vck3 ck_3 0 pulse(0 {vdd} 1 40p 40p 793p 1.6667n)
xbck ck_src 0 0 vdd vdd ckv sky130_fd_sc_hd__buf_2

* select lines, static during a run, through the output resistance of a register bit
vm0 m0_src 0 0
vm1 m1_src 0 0
vm2 m2_src 0 0
rm0 m0_src ms0 500
rm1 m1_src ms1 500
rm2 m2_src ms2 500

xdut ckv restart ms0 ms1 ms2 fb vdut 0 rodac_divm

* PFD clock pin and route
xpfd fb vdd vdd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfrtp_2
cw_fb fb 0 20f

.control
set num_threads=1
save v(ckref) v(restart) v(fb) v(ckv) v(xdut.held) vdut#branch
let supply = @vsup[dc]

* the aperture is found by bisection at M = 6, then each case puts a CKV edge at an offset from it.
* Values in a compose list are expressions, so a negative one is put in parentheses.
let search_m = 6
let search_steps = 9
compose case_m values 6 6 6 6 4 4 4 4 5 5 5 5 7 7 7 7 8 8 8 8
compose case_offset values (-10p) (-3p) (3p) (10p) (-30p) (-8p) (8p) (30p) (-30p) (-8p) (8p) (30p) (-30p) (-8p) (8p) (30p) (-30p) (-8p) (8p) (30p)
let cycles = 2

* vectors that live across runs are made before the first one
let m = search_m
let period = 1e-8 / m
let release = 2e-9 + 2 * period
let search_release = release
let low = release - 0.3 * period
let high = release + 0.6 * period
let spacing = (cycles + 1) * 1e-8
let edge = 0
let delay = 0
let width = 0
let tstep = 0
let probe = 0
let stop = 0
let step = 0
let aperture = 0
let index = 0
let batch = 0
let case = 0
let first = 0
let count = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let from = 0
let to = 0
let idd = 0
let assert = 0
let negative = 0
let stop0 = 0
let stop1 = 0
let stop2 = 0
let stop3 = 0
let delay0 = 0
let delay1 = 0
let delay2 = 0
let delay3 = 0
let count0 = 0
let count1 = 0
let count2 = 0
let count3 = 0

* release on the REF edge at 2 ns plus two CKV periods, once the synchronizer holds RESTART
alter @vref[pulse] = [ 0 $&supply $&release 100p 100p 4.9n 10n ]
alter vm0 dc = 0
alter vm1 dc = $&supply
alter vm2 dc = 0
while step < search_steps
  let edge = (low + high) / 2
  let delay = edge - period * floor(edge / period)
  let width = period / 2 - 40p
  let tstep = period / 50
  let probe = edge + period + 0.1n
  let stop = probe + 0.1n
  alter @vck0[pulse] = [ 0 $&supply $&delay 40p 40p $&width $&period ]
  tran $&tstep $&stop uic
  meas tran held_level find v(xdut.held) at=$&probe
  * held already low one period after the edge means that edge took RESTART
  if held_level < supply / 2
    let high = edge
  else
    let low = edge
  end
  destroy all
  let step = step + 1
end
let aperture = (low + high) / 2
echo divm_aperture_edge_s = $&aperture

* four releases a run at one M, (cycles + 1) REF periods apart. RESTART is set again as each count
* ends, which leaves the rest of that REF period to hold and flush the ring before the next release.
if length(case_m) ne 4 * floor(length(case_m) / 4)
  echo error: the cases do not come in runs of four
end
while batch < length(case_m) / 4
  let first = 4 * batch
  let m = case_m[first]
  let period = 1e-8 / m

  * first release on the REF edge at 2 ns plus four CKV periods, so the ring is held and flushed first
  let release = 2e-9 + 4 * period
  let width = period / 2 - 40p
  let tstep = period / 50
  let case = 0
  while case < 4
    if case_m[first + case] ne m
      echo error: a run of four cases mixes M
    end
    let case = case + 1
  end

  * each count ends a CKV period and 1 ns after the REF edge on which its last FB edge is due.
  * RESTART is set 0.5 ns later, because the count is timed from the buffered REF edge.
  let stop0 = release + cycles * 1e-8 + period + 1n
  let stop1 = stop0 + spacing
  let stop2 = stop1 + spacing
  let stop3 = stop2 + spacing
  let assert = stop0 + 0.5n

  * CKV edge of each case at its offset from the aperture, the first pulse after the previous count ends
  let edge = aperture + case_offset[first] + release - search_release
  let delay0 = edge - period * floor(edge / period)
  let edge = aperture + case_offset[first + 1] + release + spacing - search_release
  let delay1 = edge - period * floor((edge - stop0) / period)
  let edge = aperture + case_offset[first + 2] + release + 2 * spacing - search_release
  let delay2 = edge - period * floor((edge - stop1) / period)
  let edge = aperture + case_offset[first + 3] + release + 3 * spacing - search_release
  let delay3 = edge - period * floor((edge - stop2) / period)
  let count0 = floor((stop0 - delay0) / period)
  let count1 = floor((stop1 - delay1) / period)
  let count2 = floor((stop2 - delay2) / period)
  let count3 = floor((stop3 - delay3) / period) + 2

  let bit0 = m - 4 - 2 * floor((m - 4) / 2)
  let bit1 = floor((m - 4) / 2) - 2 * floor((m - 4) / 4)
  let bit2 = floor((m - 4) / 4)
  alter @vref[pulse] = [ 0 $&supply $&release 100p 100p 4.9n 10n ]
  let negative = -supply
  alter @vassert[pulse] = [ 0 $&negative $&assert 100p 100p 300p $&spacing 3 ]
  alter @vck0[pulse] = [ 0 $&supply $&delay0 40p 40p $&width $&period $&count0 ]
  alter @vck1[pulse] = [ 0 $&supply $&delay1 40p 40p $&width $&period $&count1 ]
  alter @vck2[pulse] = [ 0 $&supply $&delay2 40p 40p $&width $&period $&count2 ]
  alter @vck3[pulse] = [ 0 $&supply $&delay3 40p 40p $&width $&period $&count3 ]
  alter vm0 dc = $&bit0*$&supply
  alter vm1 dc = $&bit1*$&supply
  alter vm2 dc = $&bit2*$&supply
  let stop = stop3 + 0.5n
  tran $&tstep $&stop uic
  set file = divm_restart_batch_{$&batch}.txt
  wrdata $file v(ckref) v(restart) v(fb) v(ckv)

  * supply current over the REF period up to the last due FB edge of each count; a failed measurement leaves zero
  let case = 0
  while case < 4
    let to = release + case * spacing + cycles * 1e-8
    let from = to - 1e-8
    let idd = 0
    meas tran idd avg vdut#branch from=$&from to=$&to
    let index = first + case
    echo divm_idd_$&index = $&idd
    let case = case + 1
  end
  destroy all
  let batch = batch + 1
end
.endc
.end
