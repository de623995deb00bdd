RODAC datasheet
===============

RODAC is a self-calibrated all-digital PLL for SKY130 that clocks a 10-bit SAR ADC. It runs from
1.8 V ±5% between −40 and 125 °C, multiplies a 100 MHz reference by M = 4 to 8 and delivers the DCO
divided by 2 on CKOUT and CKOUT divided by L on CKADC. Every figure below names the run that made
it and whether it comes from the model or the schematic. No block is drawn yet, so no figure comes
from an extracted layout.

Frequency plan
--------------

.. list-table::
   :header-rows: 1

   * - Signal
     - Frequency
   * - REF_IN
     - 100 MHz
   * - DCO (CKV, internal)
     - M × 100 MHz, 400 to 800 MHz
   * - CKOUT
     - DCO / 2, 200 to 400 MHz
   * - CKADC
     - CKOUT / L, L = 1, 2, 4 or 8, so 25 to 400 MHz
   * - loop bandwidth
     - 2.5 MHz (reference / 40)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V ±5%
   * - REF_IN
     - in
     - 100 MHz reference
   * - RST_N
     - in
     - asynchronous reset, active low; the registers take writes from the third rising CKREF edge
       after RST_N rises
   * - REG_ADDR[3:0], REG_WDATA[7:0], REG_WE
     - in
     - register write, sampled on the rising CKREF edge
   * - REG_RDATA[7:0]
     - out
     - register read
   * - CKOUT
     - out
     - DCO / 2, drives 200 fF
   * - CKADC
     - out
     - CKOUT / L, drives 200 fF, held low until lock, except that a pulse can pass in the first DCO
       cycles after power-up, before the enable's retiming flip-flops, which have no reset, have
       sampled adc_en
   * - LOCK
     - out
     - lock detect

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Address
     - Fields
   * - CTRL
     - 0
     - bit 0 enable, bit 1 auto_relock, bit 2 restart (self-clearing), bit 3 hold, bit 4 dither_off
   * - DIV
     - 1
     - M in bits 3:0 (4 to 8; another value refuses the write and sets div_err), L code in bits 5:4
       (0 to 3 for L = 1, 2, 4, 8)
   * - STATUS
     - 2
     - state in bits 2:0, bit 3 locked, bit 4 lol (sticky, write 1 to clear), bit 5 cal_fail,
       bit 6 div_err
   * - BAND
     - 3
     - selected band; a write sets the preset band
   * - FINE_L, FINE_H
     - 4, 5
     - fine code bits 7:0 and 9:8; a write sets the preset fine code
   * - COUNT
     - 6
     - normalization count in whole T2D delays
   * - GAIN
     - 7
     - proportional gain KP_q / 16, saturated at 255
   * - TEST
     - 8
     - bit 0 open loop, bit 1 preset (start from the BAND and FINE presets)

The sequencer states are IDLE 0, SETTLE 1, SEARCH 2, ACQUIRE 3, NORMALIZE 4, LOCKED 5 and FAIL 6.

Operation
---------

After reset and a write of CTRL.enable the sequencer waits 800 reference cycles and then searches
the band. The DCO's bias needs no action from the logic: its start-up hold ends 4 to 7 µs after the
multiplier starts, and its fast phase keeps the gate filters at a sixteenth of their resistance for
0.8 to 1.7 ms after that, so that with enable written at the end of any supply ramp from 1 µs to
1 ms the DCO is within 1% of its settled frequency when the search starts (bias and DAC deck,
``doc/failures/dco-bias-slow-ramp.rst``). During the fast phase the multiplier's flicker reaches the
DCO through filters with a corner sixteen times higher; the jitter row is taken after it. The search is binary on four bits at fine code 118, the middle of the
overlap with the band above. Each trial holds the divider in restart for 4 cycles with the trial
code on the DAC, releases it, and after 32 samples takes the majority of the signs of the last
nine, so one cycle slip cannot turn it. Two trials on the fine code follow in the chosen band
(512, then 256 or 768), then confirm trials at codes 40 and 983. A failed confirm moves to the
neighbour band once; a second failure sets cal_fail.

Acquisition runs with half the nominal gains from the middle of the fine interval that the search
left, for at most 1,000 cycles. A time-out or the fine code at a rail for 16 cycles moves to the
neighbour band once (the same single move as the confirm), then sets cal_fail. From acquisition on
the dither steps DIT through 0, 4, 2, 6, 1, 5, 3, 7 on successive reference edges; the reference
buffer delays the PFD's reference input by DIT·5·d0/8, and the logic adds 5 LSB of the LUT's q.3
scale per step back to the sample that carried it, before the filter and before the lock and
loss-of-lock windows judge it. Because 5 and 8 are coprime, the eight positions fall on every
eighth of a T2D bin over 4.4 d0. CTRL.dither_off holds DIT at 0 and stops the correction.

Normalization holds the filter, raises CAL for four cycles so that the T2D measures one DCO period,
takes the count from the second CAL sample, and drops every sample that a CAL edge may have
touched by a tag carried down the pipeline. The loop gain is G = α_b·M·count/(X_b + fine), and the
gains are Kp = 0.076/G and Ki = 0.03·Kp, with α_b and X_b from a 16-entry table by band, centred
over the DCO bench at tt, ss and ff. The band, not M, sets the table entry, because one M locks in
different bands at different corners and α falls with the band's current.

LOCK rises after 64 consecutive samples with |e| ≤ M·count/80, which is 125 ps at every corner.
Loss of lock is |e| ≥ M·count/8 (an eighth of the reference period) for 8 samples, or the fine
code at a rail for 16 cycles; it sets lol, and with auto_relock the sequence starts again at the
band search. A write of M restarts the sequence with CKADC gated. A write of L alone gates CKADC,
changes the divider select 16 reference cycles later and opens the gate 16 cycles after that,
with no relock.

The band is held after calibration, and only the fine code follows a later change of temperature
or supply. A change that takes the fine code to a rail sets loss of lock. With CTRL.auto_relock the
loop then calibrates again, with CKADC gated until LOCK returns. Without it the loop stays unlocked
until restart.

The preset path (TEST.preset) skips the band search and acquisition: the DAC takes the BAND and
FINE presets with the divider held in restart, normalization runs at that code, and the divider is
released on a CKREF edge. The first samples after the release act on the proportional path only,
so the initial phase error does not charge the integrator. The closed-loop benches start this way.

Timing of a sample: the T2D code of reference edge k is registered at edge k+1, the LUT value with
the dither correction at k+2, and the DAC moves at k+3, so FB edge k+4 is the first to carry the
correction. DIT changes just after a rising CKREF edge, and the reference buffer takes it once the
falling edge has left its delay line, so it delays the next rising edge.

Blocks and what changed in the port
-----------------------------------

The published loop was built in a 90 nm process at 1.0 to 1.2 V and covers 0.18 to 600 MHz with a
smart L divider and M up to 1023. RODAC keeps its structure and changes the blocks below.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Circuit
     - Change in the port and the reason
   * - rodac_refbuf
     - Schmitt inverter and buffer to CKREF; a dither delay to CKREF_D taken from eight taps of one
       pseudo-differential line whose units carry the T2D's linear-stage devices, 5·d0/8 apart, each
       tap through an identical transmission gate, selected by DIT[2:0]
     - CKREF_D and DIT added: the dither keeps the detector's average gain near one in lock, where
       the phase error is smaller than one T2D stage
   * - rodac_bias
     - β-multiplier with a start-up leg on an n-diffusion and xhigh poly resistor; gives the DAC
       gate and cascode biases and the ring's swing reference from the same resistor type, each
       behind a 500 kΩ filter that a start-up hold shorts for 4 to 7 µs after the multiplier starts,
       with VPB carried meanwhile by a copy of the multiplier's diode branch; for 0.8 to 1.7 ms
       after the hold, a fast phase (FAST, also to the DAC's VPF filter) leaves a sixteenth of the
       VPB, VREF and VPF filters, so that they follow a supply that ramps for up to 1 ms
     - added: the swing reference makes the DCO gain follow 1/(R·C) instead of the devices, which
       a 1.8 V ring needs to cover 400 to 800 MHz at every corner
   * - rodac_dac
     - PMOS cascode current cells of 16/8 µm in one parameterized cell, 15 band cells of I_B, base
       1.8·I_B, 10-bit fine (31 thermometer cells of 32·I_u and binary 1 to 16·I_u, full scale
       1.3·I_B); PMOS switches to the ring, fine cells dump into a biased node
     - coarse bands added: the published DAC covered its range with one 10-bit code; at 1.8 V a
       10:1 span with a fine LSB below 150 kHz needs bands
   * - rodac_ring
     - three differential stages, NMOS pair, PMOS triode loads set by a replica amplifier to the
       swing reference; the diode and every tail built from long unit sinks (12/1 µm over a kit
       poly resistor) to keep their flicker down; MIM decoupling on the current node; differential
       to CMOS converter and CKV buffer
     - differential with a fixed swing instead of the published current-starved stages, so that
       f stays close to proportional to the DAC current over PVT, as normalization assumes
   * - rodac_pfd
     - two kit flip-flops, NAND and a kit delay cell in the reset path (at least 250 ps); held in
       reset while the divider restarts
     - restart input added, so that no reference edge leaves UP pending at the first FB edge
   * - rodac_t2d
     - sign arbiter on UP and DN, chain start taken from the arbiter, 31 placements of one stage
       subcircuit (8 of d0, then growing by r = 1.14 through load ratio), a write window of eight
       gates cleared by the chain's done, chain reset after the capture, re-arm on the chain's own
       reset seen complete; CAL measures one CKV period, its mask flip-flop reset by RST_N
     - RST_N added for the CAL mask; same code format (signed 6 bits); r set by load ratio so that
       it tracks PVT
   * - rodac_divm
     - eight TSPC stages carrying one token, entry stage chosen by M; RESTART passes two static kit
       flip-flops on the divider clock before it holds the token in the entry stage; FB taken from
       the seventh stage and retimed by CKV
     - M limited to 4 to 8; the preloaded restart puts the first FB edge within one DCO period of
       the REF edge it is due at, which the band search needs
   * - rodac_div2
     - TSPC divide-by-2 and CKOUT buffer for 200 fF
     - none
   * - rodac_divl
     - three TSPC divide-by-2 stages, 4:1 mux, adc_en retimed by two flip-flops on the falling
       edge of the mux output, kit clock gate, CKADC buffer for 200 fF
     - the smart L divider of the published design is replaced by a power-of-two divider for the
       ADC clock, gated so that the ADC sees only whole pulses
   * - rodac_ctrl
     - thermometer encoder, LUT with Booth digits, dither sequence and correction, PI filter in
       two pipeline stages, normalization with a serial divider, DAC decoders, sequencer with band
       search, lock and loss-of-lock detection, registers
     - LUT at geometric bin centres with ±0 mapped to ±d0/2; four samples of latency so that the
       datapath can close at 100 MHz; loss of lock and the lock window in reference-period terms;
       dither, which the published loop did not need

Performance
-----------

The table of results, with the run behind each row, is in the README and in ``doc/loop.rst``.
Figures of the blocks from the blocks bench of the CI run on commit 5e9cd20 (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DCO range (MHz)
     - 147 to 1348
     - 121 to 1041
     - 175 to 1606
   * - least band overlap (%)
     - 23.1
     - 24.3
     - 23.3
   * - α_b table against the DCO, worst gain error (%)
     - −2.1
     - −3.9
     - −2.3
   * - DCO core / CKV converter power at 600 MHz (mW), with the start-up hold (blocks bench,
       development runs on commit 22e3da0)
     - 2.95 / 0.19
     - 3.81 / 0.19
     - 2.31 / 0.20
   * - current-node pole at the M = 6 lock code (MHz)
     - 65.5
     - 95.4
     - 56.2
   * - free-running phase noise at 1 MHz, 600 MHz (dBc/Hz, estimate)
     - −88.3
     - −91.1
     - −85.9
   * - T2D d0, REF first / FB first (ps), measured directly
     - 30.68 / 30.78
     - 41.36 / 41.28
     - 24.50 / 24.76
   * - T2D first threshold over d0, REF first / FB first
     - 1.10 / 1.12
     - 1.06 / 1.03
     - 0.37 / 0.31
   * - PFD reset overlap, least (ps)
     - 399
     - 553
     - 299
   * - worst dither position error against DIT·5·d0/8 (d0)
     - −0.004
     - +0.014
     - +0.008
   * - reference buffer with dither, power at 100 MHz (µW)
     - 752
     - 710
     - 808
   * - divide-by-M aperture failures in 20 releases
     - 0
     - 0
     - 0
   * - divide-by-2 duty, nominal (%)
     - 50.28
     - 50.98
     - 49.75
   * - shortest CKADC pulse over an L change (ns)
     - 1.255
     - 1.242
     - 1.252

The dither positions are measured against d0 of a replica of the T2D's linear stages in the same run,
and the model takes them over the T2D's own d0. Development runs of the dither bench on commit 297e54c
(schematic) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - mean step of the eight positions over d0 (nominal 0.625)
     - 0.6249
     - 0.6270
     - 0.6267
   * - worst position error against DIT·5·d0/8 (d0)
     - −0.004
     - +0.014
     - +0.012
   * - CKREF to CKREF_D delay at DIT 0 (ps)
     - 408
     - 537
     - 308
   * - CKREF_D edge, 10% to 90% (ps)
     - 45
     - 57
     - 37
   * - reference buffer with dither, power at 100 MHz (µW)
     - 752
     - 710
     - 808
   * - bench CPU (s)
     - 105
     - 107
     - 113

Under mismatch the positions are not met: 16 fixed-seed samples at tt give a worst error of
−0.113·d0 (``make dither-mc``). The crossings and the mismatch run are in ``doc/crossings.rst``.

The model rows at tt (jitter by source at the worst M, in ps rms, an estimate from simulated
sensitivities and device noise) are DAC current 8.2, mirror and tails 5.4, ring devices 13.8,
swing reference and load amplifier 11.9, T2D quantization 2.4, code rounding and dither residue
1.2 and reference (−150 dBc/Hz assumed) 0.13, for 20.9 in all.

The IP takes 11.98 mW at 600 MHz and tt (development run of the loop bench on commit c1065c0,
schematic): 5.93 mW for the analog blocks on transistors in the ten-cycle check, 0.32 mW for a running
CKADC and 5.73 mW for the logic. The logic's figure is OpenSTA's power of the synthesized netlist with
the activity of a locked run with the dither acting, plus its clk net (0.525 mW). No clock tree is
counted.

Plots made by ``doc/plots.py`` at tt from the schematic: ``doc/plots/dco_tuning.png`` (16 bands),
``doc/plots/t2d_transfer.png`` (both ways) and ``doc/plots/phase_noise.png`` (by source, model
estimate), and ``doc/plots/lock_transient.png`` from the settling run at tt of a development run of
the loop bench on commit 10b8aee.

Known weaknesses
----------------

- Power meets its 12 mW row by only 0.02 mW at tt, and a clock tree would add to it. The logic
  alone takes 5.73 mW against the 1.5 mW of its budget line, and 3.6 mW of that is its flip-flops.
- The free-running DCO reaches −88.3 dBc/Hz at 1 MHz from 600 MHz at tt and −90.8 at ss
  (``benches/ring_noise.py`` at the lock point, development runs on commit 82af328, schematic,
  with the swing reference counted as a source) against the −98 and −95 dBc/Hz of its budget line,
  so the model's jitter is 20.9 ps at tt and 24.6 ps at ff (CI on 1a764af) against the 15 ps row. The
  ring's own devices (13.8 ps at tt) and the swing reference and load amplifier (11.9 ps) now dominate; the attempts are in
  ``doc/failures/dco-phase-noise.rst``. The DAC at four times the current doubled the DCO core's
  power.
- Measured directly, the T2D's first threshold is 1.10 and 1.12·d0 at tt, 1.06 and 1.03·d0 at ss and
  0.37 and 0.31·d0 at ff (REF first and FB first), and its odd and even bins alternate at ss (0.26 to
  0.40 against 1.46 to 1.68·d0) and ff (0.46 to 0.78 against 1.20 to 1.40·d0), because its start and
  stop take separate paths and its snapshots' aperture follows the node's polarity. The 9 ns then 1 ns
  case loses its second code at ss. The shared-path T2D of the architecture was tried and missed
  (``doc/failures/t2d-shared-path.rst``); the earlier attempts are in ``doc/failures/t2d-zero-bin.rst``.
  With the eight-position dither the detector's average gain is 0.96 at tt, 1.02 at ss and 1.15 at ff
  at the model's jitter, so bandwidth_ratio holds at every corner.
- The α_b table holds the gain within ±3.9% at every lock point from 400 to 800 MHz at tt, ss and
  ff, 0.1% inside its ±4% line; band 3 sets the worst figure, and a target of 360 MHz at ss would
  miss by 8.4% (``doc/failures/rtl-alpha-by-band.rst``).
- The bias's fast phase lasts 0.8 ms at ff_hot and 1.6 ms at ss_cold after the hold, so a supply
  ramp much longer than 1 ms, whose last part comes after the fast phase, again leaves the gate
  nodes lagging the multiplier through their full filters: at ss the multiplier's current still
  rises 3.4% per 0.1 V at 1.71 V. Ramps longer than 1 ms, and the jitter during the fast phase, have
  not been simulated (``doc/failures/dco-bias-slow-ramp.rst``).
- A first timing estimate of the logic gave −1.48 ns of setup slack at ss_100C_1v60 in the PI
  filter's accumulator (the sample-to-DAC path +1.70 ns) with about 7,600 cells against the 2,500
  of the budget. The eight-position dither adds two Booth rows for 5·DIT in the filter's first
  stage and one more carry-save level, and the same estimate then gives −4.39 ns at the first
  stage's register, +1.37 ns on the sample-to-DAC path and 8,387 cells (``flow/timing_estimate.py``
  on commit 3cdacf2). The dither sequence is known cycles ahead, so its product with the gains
  can be registered ahead of the sample, which would take the rows out of that path; this is not
  done yet.
- The eight-tap dither line takes 752 µW at tt, against 190 µW for the switched-load buffer it
  replaces, in a budget line of 0.9 mW for the reference buffer, dither, PFD and T2D together. Its
  positions miss ±0.02·d0 at ss_cold and ff_hot (``doc/failures/refbuf-tap-crossings.rst``) and
  under mismatch, where each tap's own path spreads its position by 0.03 to 0.05·d0
  (``doc/failures/refbuf-tap-leg-mismatch.rst``).
- The loop bench takes 69 to 91 CPU-minutes a corner in the CI run on commit 5e9cd20 against its
  25-minute budget, the T2D bench 22 to 30 against 5, and the blocks bench and the loop bench each
  run the T2D transfer again, so the whole CI takes about 420 CPU-minutes against 230
  (``doc/loop.rst``, ``doc/failures/t2d-bench-cpu.rst``).
- In the ten-cycle check the DCO runs 0.5 to 1.4% above the frequency that the DCO alone gives at
  the lock code (development runs of the loop bench on commit 7b29780), because its bias follows the
  running ring; the loop corrects it after the release.
