Closed-loop runs
================

The closed loop at M = 6 (600 MHz DCO) is run by ``benches/loop.py``. Each figure that a run
prints is followed by a comment line that names the run that made it. ``make loop`` runs the
bench through ``signoff sim signoff/rodac.toml loop`` at one corner (``CORNER=tt`` by default),
so it simulates the very header, cell netlist and script that CI simulates. Its run folder is
``build/dev/loop/<corner>``, and the bench's progress is written to ``command.log`` in the
corner's folder below it. A run that cannot finish prints ``loop failed:`` with the reason and
exits with status 1.

The whole closed loop on transistors takes about 1 hour 40 minutes of CPU a corner, so bench
``loop`` uses the two-run form of the specification: a settling run with a behavioural DCO and
divider, and ten reference cycles with every analog block on transistors.

Top level
---------

``circuits/rodac_top.sp`` is the IP: every analog block, the logic in ``d_cosim`` and the kit
buffers at the logic boundary. Its ports are the IP's pins.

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
     - reset of the logic and the T2D
   * - REG_ADDR0 to REG_ADDR3, REG_WDATA0 to REG_WDATA7, REG_WE
     - in
     - register write, sampled on CKREF
   * - REG_RDATA0 to REG_RDATA7
     - out
     - register read
   * - CKOUT, CKADC
     - out
     - DCO/2 and CKOUT/L, each buffered for 200 fF
   * - LOCK
     - out
     - lock detect

The logic runs from ``rodac_ctrl.vvp`` in the simulator's working folder, built by Icarus from
``rtl/`` and the port wrapper that ``benches/closedloop.py`` writes (``bench_wrapper``), because
the Icarus bridge of ``d_cosim`` takes at most 32 bits a port. Every bridge drives or is loaded by
a kit ``buf_2``. Nets between blocks carry wire loads estimated at 0.15 fF/µm from a floorplan with
the logic beside the analog core: 100 µm from the logic to the DAC and the T2D (15 fF), 120 µm to
the dividers (18 fF), 80 µm of CKV (12 fF), 40 µm of FB and 20 µm of UP and DN.

Settling run
------------

``benches/settling.sp`` is a plain deck. Its top level, ``rodac_settling_top``, is the top level of
``circuits/rodac_top.sp`` with the same wire loads, the reference buffer, PFD and T2D on transistors and
the logic in ``d_cosim``, and with the DCO and divide-by-M replaced by the behavioural subcircuits of
``benches/rodac_behav.sp``. The output dividers do not act on the loop and are left out with their
route (``cw_ckd``). ``tests/test_closedloop.py`` holds every other wire load to the value in
``rodac_top.sp``. The script includes the kit, the cell netlist, ``rodac_top.sp`` (for its drive
subcircuit), ``rodac_behav.sp``, the deck and the register program ``benches/loop_writes.sp``, and
sets these parameters.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench value
     - Meaning
   * - m, band, fine, test
     - 6, the lock point, 2
     - preset start written to the registers
   * - step_cycle, step
     - 150, 0.6 ns
     - first REF edge delayed, and by how much
   * - cycles
     - 280: step_cycle, up to 768 ns of the model's settling 1.25 times over, and 34 cycles
     - reference cycles in the run
   * - dco_band, dco_p0 to dco_p4, dco_tau
     - the lock band, its row of the DCO table in GHz, 1/(2π·pole)
     - behavioural DCO
   * - divm_preload, divm_fb_delay
     - from the divide-by-M transistors
     - behavioural divider

``rodac_behav_dco`` reads the band and fine code off the logic's lines, looks the code up in the row
of the lock band that the lock point measured on the DCO transistors at this corner (piecewise linear
between codes 0, 118, 512, 905 and 1023), passes it through an RC at the current-node pole from the
fine-code step, and drives an XSPICE oscillator. Any other band stops the oscillator, so a band change
cannot pass unseen. The T2D's CKV pin sees the oscillator only from a CAL request to the third
reference edge after CAL falls, the only window in which the T2D uses it. ``rodac_behav_divm`` is a
one-hot count of XSPICE flip-flops clocked by the oscillator, for M = 4 to 8: held while RESTART is
high, its first FB edge comes M − preload CKV edges after the release (1 to 9), and FB is the output
of a flip-flop set by count 0 and cleared by count M/2, delayed by the divider's FB delay. The
preload and the delay come from four releases of the divide-by-M transistors around their aperture
at this corner (``loop_divm_preload`` and ``loop_divm_fb_delay_ps``). ``tests/test_closedloop.py``
runs both subcircuits in small XSPICE decks: the divider at seven pairs of M and preload, the DCO at
a code between two table points. ngspice can drop a ``d_cosim`` output posted in a time step that it
then rejects (see the failure note on lost FB edges), so every change of a logic output is compared
with its node, and the run fails on the first one that never arrived.

The logic runs its preset path: DIV, BAND, FINE_L, FINE_H, GAIN, TEST (2, preset start) and CTRL are
written on edges 3 to 9, normalization runs at the preset code, RESTART is released near edge 40,
and the PI filter takes over, with its integral path still for the first 32 samples. LOCK needs 64
samples inside its window, so it rises 60 to 90 edges after the release (CI run on 58d0fcb). REF is delayed by 0.6 ns at edge 150.
The run lasts 280 cycles, which holds the step plus 1.25 times the model's settling time plus 34
cycles wherever the model settles within 768 ns; 1.25 times is the slowest transistor settling that
model_settling passes (an error of 20% of the transistor's figure). The bench checks that against the
model's step response at this corner once the T2D transfer has given it (see below). The deck
takes steps of at most 250 ps with the KLU solver, at a truncation tolerance (``xtrtol``) of 2, where
the T2D reads as at its own bench's 0.5 (failure note on the settling time at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - lock_error_ps
     - largest |FB − REF| over the last 32 reference cycles
   * - lock_detected
     - 1 when LOCK rose at least 16 cycles before the step and never fell afterwards
   * - settle_ns
     - time after the step until the error stays within 60 ps (10% of the step) of its settled value
   * - overshoot_pct
     - excursion of the error past its settled value, in percent of the step

The settling tolerance is 10% of the step for the model and the transistors alike
(``SETTLE_TOLERANCE``), well below the loop's overshoot of 20 to 30%, so the figure never stops at a
first crossing that an overshoot just misses. The settled value is the mean error over the last quarter
of the run after the step, for the model and the transistors alike. The transistor loop locks a few tens
of ps from zero (20 ps early at tt), where the model locks at zero, and a band around zero would time
the transistors' tail into a band offset by a third of its width; the static offset is judged by
lock_error_ps instead. The run fails when fewer than 32 reference cycles
follow the end of the settling, so the lock figures never sit on the step's tail. The logic's lock
window is |e| ≤ M·count/80, which is 125 ps at every corner.

The model (``model/loop.py``) runs the same step at the same lock code with this corner's DCO row
and T2D thresholds, and settle_error_pct and overshoot_error_pct compare it with the settling run.

Ten-cycle check
---------------

``benches/loop_check.sp`` is a plain deck that instantiates ``rodac_top`` with every analog block
on transistors. It is included after the kit, the cell netlist, ``rodac_dco.sp`` and
``rodac_top.sp``, and before ``loop_writes.sp``, with the parameters below set. It can be run by hand
the same way.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench value
     - Meaning
   * - m, band, fine
     - 6, the lock point of the DCO transistors
     - preset band and fine code, which also load the integrator
   * - gain
     - the model's normalized kp at the lock code, over 16
     - GAIN register of the preset locked state
   * - test
     - 6
     - TEST: preset start and preset locked state
   * - edges
     - 38
     - reference edges in the run
   * - ka, step_late
     - 27, 1.2 ns
     - first REF edge delayed, and by how much
   * - kb, step_early
     - 32, −2.4 ns
     - first REF edge of the early step, and its change

The settling run and the check start from the same lock code as two ngspice processes that the
script awaits by process id, so each run's CPU is its own (``settling_run_cpu_s``, ``check_cpu_s``).
The settling run needs the lock point, the pole and the divider restart but not the T2D, so a second
thread finds those beside the T2D transfer and starts the settling run as soon as they are known.
Its length is therefore fixed at 280 cycles (``settling_cycles``): the step at cycle 150, then up to
768 ns of the model's settling 1.25 times over, and the 34 cycles of the lock figures. Once
the transfer has given the model its thresholds, the bench prints the length that the model's
settling needs (``settling_cycles_needed``) and fails if it is longer. The check, whose GAIN preset
comes from the model, starts then and runs beside the rest of the settling run. A failure of either
run, or of the bench, stops both.

Preset locked state
~~~~~~~~~~~~~~~~~~~

TEST bit 2, written with bit 1 (preset start), selects the preset locked state. A write of GAIN
(address 7) holds the preset gain, kp = GAIN·16, which GAIN reads back unchanged.

.. list-table::
   :header-rows: 1

   * - Register
     - Bit
     - Function
   * - TEST
     - 0
     - open loop: band and fine code from the presets
   * - TEST
     - 1
     - preset start: band, fine code and integrator from the presets, normalization at that code
   * - TEST
     - 2
     - with bit 1, preset locked state: the gains from GAIN, LOCK high at the release, both filter paths
       acting from the release
   * - GAIN
     - 7:0
     - write: preset gain, kp = 16·GAIN and ki = (kp·983) >> 10; read: kp >> 4

The sequence is that of the preset start up to normalization: the DCO settles for four cycles at the
preset code, and CAL is high for four cycles while the T2D takes the count of one DCO period, which
COUNT then holds. Where the preset start divides the gains by that count for about 17 cycles, the
preset locked state loads them from GAIN four cycles after CAL falls, releases RESTART on the same
edge with LOCK asserted and the integrator at the preset code, and does not hold the integral path.
``tests/test_closedloop.py`` runs it in Icarus against the preset start: the count under four cycles
of CAL, the release four cycles later with LOCK high, the gains from GAIN, a steady REF-first code
that gives the proportional step and then the integral drift of ki·e/65536 a cycle.

Check
~~~~~

RST_N rises half a cycle in, so that the logic's reset synchronizer lets the registers go by edge 3;
the seven registers are written on edges 3 to 9 and the bus then reads COUNT. CAL is high over edges 14 to 18 and RESTART falls after edge 21, so the late step comes
six cycles after the release. The run lasts five cycles past the early step. The deck takes steps of at most 33 ps
(50 a cycle at 600 MHz) with the KLU solver, and injects 10 nA into one node of the ring's first stage
for the whole run: the simulator otherwise keeps the symmetric ring at its symmetric operating point,
where mismatch and noise would start it on silicon. The operating point of the whole top can put the
DCO's bias into a false state that the bias filters then hold for microseconds (see the failure note
on the ff check), so every node of the DCO starts where a small deck of the DCO alone puts it at this
corner (``benches/dco_bias.sp``). Holding all 398 nodes makes the operating point two thirds of the
check's CPU; holding only the bias's was tried and moved VPB at ss and ff
(``doc/failures/check-start-dac-guessed.rst``). The bench stops by name when VPB, VNB or VREF lie more than 20 mV
from that value at the start, or VPB or VREF at the reference edge before the first step. VNB is not
judged there, because it follows the running ring away from the static point (by 22.5 mV at ss).
Every change of a logic output is compared with its node, as in the settling run.

``check_verdicts`` turns the waveform into the figures:

- check_count_ok: the COUNT register, in whole T2D delays, maps to a bin within one bin of the
  number of the T2D bench's thresholds below the CKV period measured while CAL is high.
- check_correction_ok: for each step, the change of the FB − REF error at the step and the change
  of the mean CKV period from the two cycles after the step to the two cycles after the loop's
  latency. The period must move against the error (a longer period when FB is early), by at least
  0.05 ps, after both steps, and the two errors must have opposite signs.
- The check stops by name when the divider does not divide by M (the mean FB period over the mean CKV
  period before the first step), and the settling run when the logic's divider lines at its end do not
  carry M.
- check_lock_held: LOCK high from the cycle after the release to the end.

``tests/test_closedloop.py`` drives it with waveforms in ``tests/cases/loop``: a loop that corrects
each step the right way, one whose period keeps rising after the early step, one whose period falls
after both, a COUNT three bins off, and a run cut short before the early step, which must fail by
name. ``PYTHONPATH=. python3 tests/test_closedloop.py`` writes them again.

The analog power is the mean supply current from the cycle before the first step to the end, times
VDD, with CKOUT and CKADC loaded by 200 fF. The logic holds CKADC gated until LOCK, so
check_ckadc_edges shows whether the divide-by-L output ran in that window. power_mw adds the logic's
power from its synthesized netlist (``flow/logic_power.py``). Its activity comes from a gate-level run
of the logic locked at M = 6 with the dither running: the behavioural loop delays the reference edge at
its detector by DIT·5·d0/8, with DIT retimed on the falling clock edge as in the reference buffer,
and the run fails unless LOCK stays high and every dither code reaches the window. The clk net's pins
and wire load (1.62 pF, 0.525 mW at 100 MHz) are added to OpenSTA's cell power. No clock tree is
counted.

``make loop-full`` runs the same deck for 235 cycles from the preset start (TEST = 2, so that the lock
detector raises LOCK) with one late step at edge 150.

Dither lines
~~~~~~~~~~~~

The decks carry the three dither lines DIT[2:0] from the logic's output vector to the reference
buffer, in ``rodac_top.sp`` and in ``rodac_settling_top`` of ``benches/settling.sp`` alike.

Results
-------

In the CI run on commit 5670c84 (clean clone, empty HOME, schematic), with the settling run of 280
cycles, the loop rows held at every corner. tt, ss and ff: the model needed 262, 276 and 258 cycles
(``settling_cycles_needed``); lock_error_ps 19.0, 34.5 and 9.4; LOCK rose at 1,082.5, 1,212.6 and
1,262.4 ns; settle_ns 670.0, 747.9 and 614.5 against the model's 622.2, 729.2 and 591.7
(settle_error_pct 7.1, 2.5 and 3.7); overshoot_error_pct 1.8, 3.7 and 1.7; both check figures 1;
power_mw 11.98 at tt. CPU of the bench: lock point and T2D transfer 2,354, 2,164 and 2,778 s,
settling run 4,471, 3,937 and 4,645 s, check 1,891, 1,506 and 1,356 s, whole bench 8,743, 7,634 and
8,820 s, on a day when the same runs took about 1.3 times the CPU of the run below.

In the CI run on commit 58d0fcb (clean clone, empty HOME, schematic), with the settling run of 300
cycles at a truncation tolerance of 2, the loop rows held at every corner. tt, ss and ff: the model
needed 278, 294 and 273 cycles (``settling_cycles_needed``); lock_error_ps 19.3, 34.2 and 10.9; LOCK
rose at 1,082.5, 1,212.6 and 1,262.4 ns; settle_ns 671.1, 749.0 and 619.4 against the model's 622.2,
729.2 and 591.7 (settle_error_pct 7.3, 2.6 and 4.5); overshoot_pct 25.5, 28.7 and 24.3 against 24.9,
27.4 and 23.3 (overshoot_error_pct 2.4, 4.5 and 4.1); both check figures 1; power_mw 11.98 at tt.
CPU of the bench: lock point and T2D transfer 1,959, 1,769 and 2,241 s, settling run 3,776, 3,506
and 3,850 s, check 1,637, 1,329 and 1,351 s, whole bench 7,391, 6,624 and 7,463 s.

In the CI run on commit 72a245a, where the settling run lasted as long as the model's settling
needed (284 cycles and fewer) and the bias had no fast phase yet, settle_error_pct was 9.9, 7.2 and
1.5 and overshoot_error_pct 2.9, 13.7 and 2.0.

Development runs of the loop bench at tt, ss and ff on commit 7b29780 (``python3 benches/loop.py loop
--corner CORNER``, run folders ``build/dev/loop/CORNER``, schematic, the same bench and decks that
signoff runs). The error is taken against the reference edge without its dither, and the PFD leaves
its restart on a falling reference edge (``doc/failures/loop-error-dithered-reference.rst``,
``doc/failures/pfd-release-race.rst``). Every loop row is met at every corner in these runs. The runs
shared the machine with up to five other loop benches, so their CPU figures are higher than those of
CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock band / fine code / GAIN
     - 5 / 114 / 23
     - 6 / 497 / 38
     - 4 / 117 / 14
   * - T2D d0 and t1, REF first (ps)
     - 31.27, 32.10
     - 41.34, 42.32
     - 24.35, 10.42
   * - T2D d0 and t1, FB first (ps)
     - 31.13, 31.28
     - 41.60, 42.98
     - 25.04, 8.16
   * - lock_error_ps (last 32 cycles)
     - 8.1
     - 34.5
     - 13.1
   * - LOCK rise / lock_detected
     - 1,222.5 ns / 1
     - 1,232.6 ns / 1
     - 1,222.4 ns / 1
   * - settle_ns / overshoot_pct
     - 581.6 / 23.4
     - 651.0 / 29.9
     - 660.0 / 26.6
   * - model_settle_ns / model_overshoot_pct
     - 627.2 / 24.8
     - 727.9 / 27.0
     - 593.1 / 22.4
   * - settle_error_pct / overshoot_error_pct
     - 7.8 / 6.1
     - 11.8 / 9.6
     - 10.1 / 15.9
   * - dither positions DIT 1 and 7 over DIT 0 (ps)
     - 19.2, 139.4
     - 25.9, 182.4
     - 14.9, 108.6
   * - check: CKV / CKV while CAL is high (MHz)
     - 604.5 / 604.2
     - 607.0 / 608.2
     - 603.2 / 603.3
   * - check: COUNT, bin read / bin expected
     - 54, 22 / 22
     - 41, 20 / 20
     - 70, 24 / 24
   * - check: late step error / CKV period change
     - −1,275 ps / +18.2 ps
     - −1,326 ps / +17.0 ps
     - −1,231 ps / +12.8 ps
   * - check: early step error / CKV period change
     - +2,454 ps / −28.8 ps
     - +2,407 ps / −30.0 ps
     - +2,471 ps / −30.0 ps
   * - check_count_ok / check_correction_ok / check_lock_held
     - 1 / 1 / 1
     - 1 / 1 / 1
     - 1 / 1 / 1
   * - power_mw (analog, CKADC, logic)
     - 9.72 (5.77, 0.32, 3.63)
     - 10.28 (6.36, 0.29, 3.63)
     - 9.48 (5.49, 0.35, 3.63)
   * - CPU: blocks part / settling run / check / whole bench (s)
     - 2,286 / 2,617 / 1,115 / 6,042
     - 1,922 / 2,268 / 1,174 / 5,392
     - 2,577 / 3,058 / 1,362 / 7,027

power is judged at tt only. The table's logic figures were taken with the dither off. With it running
and the clk net counted, the development run of the loop bench at tt on commit c1065c0 gave 11.98 mW
(analog 5.93, CKADC 0.32, logic 5.73), so the 12 mW row is met by 0.02 mW and the 8 mW stretch is not.
The check's DCO runs 0.5 to 1.4%
above the lock frequency that the DCO alone gives at the same code, because the DCO's bias follows the
running ring (``doc/failures/dco-bias-settling.rst``); the loop corrects it from the release on.

In the CI run on commit 5e9cd20 (clean clone, 8 cores, eight-position dither, T2D thresholds measured
directly) the loop bench stopped at every corner, first in the logic power step and, with that mended,
it would stop at its end, because the error it measured carried the dither pattern. The figures it
printed before stopping:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - lock_error_ps / lock_detected (LOCK rise)
     - 147.1 / 1 (1,232.5 ns)
     - 205.3 / 1 (1,212.6 ns)
   * - settle_ns / overshoot_pct
     - 1,226.6 / 36.3
     - 1,427.1 / 46.9
   * - model_settle_ns / model_overshoot_pct
     - 613.4 / 25.1
     - 729.4 / 27.3
   * - check_count_ok / check_correction_ok / check_lock_held
     - 1 / 1 / 1
     - 1 / 0 / 0
   * - CPU: blocks part / settling run / check (s)
     - 1,587 / 2,063 / 696
     - 1,442 / 1,893 / 798

The blocks part is now mostly the T2D transfer measured directly. The earlier development runs
below are on the four-step dither.

From the loop bench at tt (``signoff sim signoff/rodac.toml loop --corner tt``, schematic, commit
eb7fff9), with the settling run and the check side by side. The lock point and table come from the
DCO transistors, the T2D thresholds from its transfer run in the same bench. ss was not run: it waits
for the new T2D. The ff run (``signoff sim signoff/rodac.toml loop --corner ff``, commit 3c045c0): band 4, code 117,
d0 24.17 ps with t1 15.2 ps REF first and 20.7 ps FB first, pole 56.5 MHz, preload 0 and FB delay
284 ps, 276 cycles, GAIN 14. Its settling run gave lock_error_ps 29.7, LOCK at 1,242 ns, lock_detected 1,
settle_ns 565.4 and overshoot_pct 22.8 against 610.3 and 22.7 from the model (7.9% and 0.7%). Its check
gave CKV at 603.6 MHz (603.3 MHz under CAL), COUNT 70 (bin 24, 24 expected), a late step of −1,236 ps
with the period 15.0 ps longer, an early step of +2,463 ps with it 29.4 ps shorter, LOCK held, both
figures 1. Power was 4.89 mW analog, 0.35 mW CKADC and 4.02 mW logic, 9.26 mW in all. CPU: 286 s for the
blocks, 1,958 s for the settling run, 1,000 s for the check, 3,264 s (54 minutes) for the whole bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - loop_band / loop_fine
     - 5 / 114
   * - loop_t2d_d0 / t1, REF first (ps)
     - 31.13 / 33.50
   * - loop_t2d_d0 / t1, FB first (ps)
     - 31.11 / 33.53
   * - loop_dco_pole_mhz
     - 65.75
   * - loop_divm_preload / loop_divm_fb_delay_ps
     - 0 / 349.9
   * - settling_cycles
     - 284
   * - lock_error_ps (last 32 cycles)
     - 32.4
   * - LOCK rise / lock_detected
     - 1,232 ns (edge 123) / 1
   * - settle_ns / overshoot_pct
     - 516.5 / 21.1
   * - model_settle_ns / model_overshoot_pct
     - 661.1 / 24.9
   * - settle_error_pct / overshoot_error_pct
     - 28.0 / 17.9
   * - check: CKV / CKV while CAL is high (MHz)
     - 604.5 / 604.5
   * - check: GAIN written
     - 23
   * - check: COUNT, bin read / bin expected
     - 54, 22 / 22
   * - check: late step error / CKV period change
     - −1,263 ps / +17.9 ps
   * - check: early step error / CKV period change
     - +2,425 ps / −32.2 ps
   * - check: release, LOCK held
     - 212.7 ns, 1
   * - check_count_ok / check_correction_ok
     - 1 / 1
   * - power: analog / CKADC / logic / whole (mW)
     - 5.21 / 0.32 / 4.02 / 9.55
   * - CPU: settling run / check (s)
     - 1,607 / 827

No logic output change was lost. The settling run's error sat 8 to 42 ps early before the step (mean
−20 ps), crossed zero 16 cycles after it, peaked at 127 ps (21%) and then fell slowly along the
integral tail. settle_ns is the last exit from ±60 ps around zero, and the loop's own lock point
lies 20 ps below zero, so the tail leaves the band sooner than the model's, which is centred on zero:
measured from the pre-step mean instead, the settling time is 562 ns (15% from the model). The figure
is still taken from zero, and model_settling misses its 20% at tt.

M = 4 and M = 8
---------------

``make loop-m`` runs the loop bench at M = 4 and M = 8 at tt outside signoff (``python3
benches/loop.py loop --corner tt --m M``, run folders ``build/dev/loop/tt_m4`` and ``tt_m8``), each
with its own lock point, pole, divider restart, model and check. Up to commit b9a86e9 both decks lost
the DIV write in the logic's reset, so the logic and the check's divider ran at M = 6 whatever M the
run was set for (``doc/failures/loop-div-write-in-reset.rst``).

At M = 4 (tt, band 2, code 634, pole 56.3 MHz, preload 0, FB delay 357 ps) the development run of
the bench on commit b9a86e9, with the DIV write still lost, gave the settling figures below; its check
stopped by name at the REF edge at 262.5 ns, FB coming every six CKV periods. The check alone was then
run again with the fix (commit 3c045c0, same lock point and GAIN 13; its count figure takes the T2D
thresholds from d0 = 31.1 ps and the nominal ratio, since that run had no transfer of its own). The
settling run at M = 4 with the fix and both runs at M = 8 were not made.

.. list-table::
   :header-rows: 1

   * - Figure
     - M = 4, logic at M = 6 (DIV lost)
     - model at M = 4
   * - zero crossing after the step
     - 27 cycles
     - 19 cycles
   * - settle_ns / overshoot_pct
     - 857.8 / 25.5
     - 694.9 / 24.0
   * - lock_error_ps / LOCK rise / lock_detected
     - 39.8 / 1,503 ns / 0
     -
   * - settling run CPU
     - 1,709 s
     -

The model run with the gains of M = 6 on the M = 4 lock point crosses zero after 27 cycles and
settles in 943 ns, as the transistor run did.

.. list-table::
   :header-rows: 1

   * - Check at M = 4 with the fix
     - Value
   * - CKV / CKV while CAL is high (MHz)
     - 402.6 / 402.9
   * - COUNT, bin read / bin expected
     - 80, 25 / 25
   * - first FB − REF after the release
     - −1,881 ps
   * - late step error / CKV period change
     - −1,124 ps / +26.9 ps
   * - early step error / CKV period change
     - +2,595 ps / −47.9 ps
   * - check_count_ok / check_correction_ok / check_lock_held
     - 1 / 1 / 0
   * - analog power
     - 4.31 mW
   * - CPU
     - 794 s

At M = 4 the divider's first FB edge came 1.9 ns early, inside the one CKV period (2.5 ns) that the
divider's restart allows, and the DCO at the preset code ran 0.65% fast, so the error grew to 2.1 ns
before the loop's first correction, six cycles after the release (two dropped samples and four of
latency), which falls on the late step. The loss-of-lock detector saw more than an eighth of the
reference period for eight samples and LOCK fell at 331 ns. At M = 6 the first FB edge came 88 ps
late and LOCK held.

CPU
---

The profile of the two long runs and the cuts are in ``doc/failures/loop-bench-cpu.rst``. At tt the
whole bench took about 47 CPU-minutes: 1,607 s for the settling run, 827 s for the check, and about
330 s for the lock point, T2D transfer, pole and divider restart and 60 s for the power decks (these two
from wall time, as that run did not print them), against 25 CPU-minutes in the budget. The bench prints
loop_blocks_cpu_s and loop_cpu_s from commit b9a86e9 on.


CPU of each bench in CI
~~~~~~~~~~~~~~~~~~~~~~~

In the CI run on commit 5670c84, with the settling run of 280 cycles, ``.ci/run`` took 106.9 minutes
and 781 CPU-minutes of user time on the same machine on a slower day: the loop benches ended 93 to 106
minutes in, the blocks benches 99 to 101 and the T2D benches of ``rodac_t2d.toml`` 37 to 48
(``doc/failures/ci-time-slower-machine.rst``). The table below is the run on 58d0fcb.

From the CI run on commit 58d0fcb (clean clone, empty HOME, 8 cores, the two configurations side by
side, nothing else running): 88.4 minutes of wall time and 646 CPU-minutes of user time for the
whole of ``.ci/run``, against 230 in the budget. The T2D transfer measured directly runs in three
benches at three corners and takes about 40% of it (``doc/failures/t2d-bench-cpu.rst``). Each run's
CPU is its own, taken while every other run went on beside it; on this machine a run takes about a
third more CPU under full load than alone.

.. list-table::
   :header-rows: 1

   * - Bench, part (CPU s)
     - tt
     - ss
     - ff
   * - T2D bench of ``rodac_t2d.toml``
     - 1,865
     - 1,662
     - 2,138
   * - blocks: DCO tuning, pushing, power and start-up
     - 639
     - 632
     - 707
   * - blocks: T2D transfer
     - 1,671
     - 1,504
     - 1,870
   * - blocks: the ring's cold start, 6 µs at 10 lower priority
     - 1,069
     - 1,063
     - 1,131
   * - blocks: bias and DAC records after 1 µs / 100 µs ramps
     - 38 / 41
     - 40 / 43
     - 41 / 43
   * - loop: lock point, T2D transfer, pole and divider
     - 1,959
     - 1,769
     - 2,241
   * - loop: settling run of 300 cycles
     - 3,776
     - 3,506
     - 3,850
   * - loop: check, of it the operating point
     - 1,637, 1,087
     - 1,329, 922
     - 1,351, 613
   * - loop: whole bench
     - 7,391
     - 6,624
     - 7,463

The blocks bench starts the ring's cold start as soon as the DCO table gives the lock code and awaits
it before the lock rows, so it runs beside the T2D transfer and the other block runs, 10 lower in
priority, as it has time to spare. The loop bench starts its settling run, the longest chain of the
whole CI, as soon as its lock point, pole and divider restart are known, beside its T2D transfer, and
its check once the transfer is done. In that run the settling runs started about 4 minutes in and
ended 81 to 88 minutes in, the last runs of CI (``doc/failures/blocks-bench-cold-start-time.rst``).
The T2D bench of ``rodac_t2d.toml`` has 60 minutes beside every other bench and ended 45 to 52
minutes into that run, so it now runs its passes on two sessions side by side; in the CI run on
bfe7b6e it ended 27 to 35 minutes in.
