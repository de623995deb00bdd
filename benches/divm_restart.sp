rodac divide-by-M restart released through the synchronizer aperture
.option method=trap

vsup vdd 0 {vdd}
vdut vdut 0 {vdd}

* reference and the logic's restart flip-flop, set from the start
vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
xbref ref_src 0 0 vdd vdd ckref sky130_fd_sc_hd__buf_2
vsetb setb 0 pwl(0 0 0.4n 0 0.5n {vdd})
xrff ckref 0 setb 0 0 vdd vdd rq sky130_fd_sc_hd__dfstp_1
xbrst rq 0 0 vdd vdd restart sky130_fd_sc_hd__buf_2
cw_restart restart 0 10f

* oscillator clock through a kit buffer
vck ck_src 0 pulse(0 {vdd} 0 40p 40p 793p 1.6667n)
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
let cycles = 3

* vectors that live across runs are made before the first one
let m = search_m
let period = 1e-8 / m
let release = 2e-9 + 4 * period
let search_release = release
let low = release - 0.3 * period
let high = release + 0.6 * period
let edge = 0
let delay = 0
let width = 0
let tstep = 0
let probe = 0
let stop = 0
let step = 0
let aperture = 0
let index = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let from = 0

* release on the REF edge at 2 ns plus four CKV periods, so the ring is held and flushed first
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
  alter @vck[pulse] = [ 0 $&supply $&delay 40p 40p $&width $&period ]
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

while index < length(case_m)
  let m = case_m[index]
  let period = 1e-8 / m
  let release = 2e-9 + 4 * period
  let edge = aperture + case_offset[index] + release - search_release
  let delay = edge - period * floor(edge / period)
  let width = period / 2 - 40p
  let tstep = period / 50
  let stop = release + cycles * 1e-8 + period + 1n
  let from = stop - 1e-8
  let bit0 = m - 4 - 2 * floor((m - 4) / 2)
  let bit1 = floor((m - 4) / 2) - 2 * floor((m - 4) / 4)
  let bit2 = floor((m - 4) / 4)
  alter @vref[pulse] = [ 0 $&supply $&release 100p 100p 4.9n 10n ]
  alter @vck[pulse] = [ 0 $&supply $&delay 40p 40p $&width $&period ]
  alter vm0 dc = $&bit0*$&supply
  alter vm1 dc = $&bit1*$&supply
  alter vm2 dc = $&bit2*$&supply
  tran $&tstep $&stop uic
  set file = divm_restart_{$&index}.txt
  wrdata $file v(ckref) v(restart) v(fb) v(ckv)
  meas tran idd avg vdut#branch from=$&from to=$&stop
  echo divm_idd_$&index = $&idd
  destroy all
  let index = index + 1
end
.endc
.end
