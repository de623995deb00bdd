rodac divide-by-M count at the ends of the CKV range
.option method=trap klu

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
save v(ckref) v(restart) v(fb) v(ckv) vdut#branch
let supply = @vsup[dc]

compose case_m values 4 8 4
compose case_freq values 1.5e9 1.5e9 300e6
let cycles = 2

* vectors that live across runs are made before the first one
let m = 0
let period = 0
let release = 0
let delay = 0
let width = 0
let tstep = 0
let stop = 0
let index = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0

* release on a REF edge once the ring is held and flushed, then count for several M cycles
while index < length(case_m)
  let m = case_m[index]
  let period = 1 / case_freq[index]
  let release = 2e-9 + 4 * period
  let delay = 0.3 * period
  let width = period / 2 - 40p
  let tstep = period / 50
  let stop = release + (cycles + 1) * m * period + 1n
  let bit0 = m - 4 - 2 * floor((m - 4) / 2)
  let bit1 = floor((m - 4) / 2) - 2 * floor((m - 4) / 4)
  let bit2 = floor((m - 4) / 4)
  alter @vref[pulse] = [ 0 $&supply $&release 100p 100p 4.9n 10n ]
  alter @vck[pulse] = [ 0 $&supply $&delay 40p 40p $&width $&period ]
  alter vm0 dc = $&bit0*$&supply
  alter vm1 dc = $&bit1*$&supply
  alter vm2 dc = $&bit2*$&supply
  tran $&tstep $&stop uic
  set file = divm_periods_{$&index}.txt
  wrdata $file v(ckref) v(restart) v(fb) v(ckv)
  destroy all
  let index = index + 1
end
.endc
.end
