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

The reference buffer, PFD and T2D are on transistors and the logic is in ``d_cosim``. The DCO and
divide-by-M are behavioural and sit in the netlist as XSPICE models, not in ``d_cosim``. The DCO
reads the band and fine code off the logic's code lines, looks it up in the table that the lock
point measured on the DCO transistors at this corner (piecewise linear between the table's codes;
a band the lock point did not measure takes the row of the nearest one), passes it through an RC
at the current-node pole from the fine-code step, and drives an XSPICE oscillator. The
divide-by-M is a one-hot chain of XSPICE flip-flops clocked by that oscillator: held at the preload
while RESTART is high, its first FB edge comes M − preload CKV edges after the release. The preload
and the delay from the last CKV edge to FB come from four releases of the divide-by-M transistors
around their aperture at this corner (``loop_divm_preload`` and ``loop_divm_fb_delay_ps``; 0 and
350 ps at tt). A release a little after a CKV edge counts from the next one, which is where nearly
every release falls, so the preload takes that count. The bridge and kit buffer between the
behavioural divider and the PFD add ``settling_fb_path_ps`` (about 110 ps at tt). The T2D's CKV pin sees
the oscillator only from a CAL request to the third reference edge after CAL falls, the only
window in which the T2D uses it; the ten-cycle check runs CKV without a gap. ngspice can drop a
``d_cosim`` output posted in a time step that it then rejects (see the failure note on lost FB
edges), so every change of a logic output in the Verilog (dumped to ``cosim.vcd``) is compared
with its node, and the run fails on the first one that never arrived.

The logic runs its preset path: DIV, BAND, FINE, TEST (preset start) and CTRL (enable) are
written, normalization runs at the preset code, RESTART is released, and the PI filter takes over.
REF is delayed by 0.6 ns at REF edge 160 and the run lasts 235 reference cycles, with steps of at
most 250 ps and the KLU solver.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - lock_error_ps
     - largest |FB − REF| over the last 32 reference cycles
   * - lock_detected
     - 1 when LOCK rose at least 16 cycles before the step and never fell afterwards
   * - settle_ns
     - time after the step until the error stays within 150 ps (a quarter of the step) of zero
   * - overshoot_pct
     - excursion of the error past zero, in percent of the step

The run fails when fewer than 32 reference cycles follow the end of the settling, so the lock
figures never sit on the step's tail. The logic's lock window is |e| ≤ M·count/80, which is 125 ps
at every corner.

The behavioural oscillator and divider dump their own FB edges (``behav.vcd``). Every one of them
must reach the cosim output 200 ps later (``e_fb`` in ``code.vcd``) and the FB net within 400 ps,
or the run fails and names the first lost edge. ``tests/test_closedloop.py`` runs the model in
Icarus with a code change at 200 phases of the divider cycle and checks that no FB edge is lost
or doubled.

The model (``model/loop.py``) runs the same step at the same lock code with this corner's DCO row
and T2D thresholds, and settle_error_pct and overshoot_error_pct compare it with the settling run.

Ten-cycle check
---------------

``benches/loop_check.sp`` is a plain deck that instantiates ``rodac_top`` with every analog block
on transistors. It is included after the kit, the cell netlist, ``rodac_dco.sp`` and
``rodac_top.sp`` with the parameters below set, and can be run by hand the same way.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench value
     - Meaning
   * - m, band, fine
     - 6, the lock band, the code that the settling run ended on
     - preset start written to the registers
   * - edges
     - 53
     - reference edges in the run
   * - ka, step_late
     - 42, 1.2 ns
     - first REF edge delayed, and by how much
   * - kb, step_early
     - 47, −2.4 ns
     - first REF edge of the early step, and its change

The deck takes steps of at most 33 ps (50 a cycle at 600 MHz) with the KLU solver, and injects
10 nA into one node of the ring's first stage for the whole run: the simulator otherwise keeps the
symmetric ring at its symmetric operating point, where mismatch and noise would start it on
silicon. The operating point of the whole top can put the DCO's bias into a false state that the
bias filters then hold for microseconds (see the failure note on the ff check), so every node of
the DCO starts where a small deck of the DCO alone puts it at this corner (``benches/dco_bias.sp``).
The bench stops by name when VPB, VNB or VREF lie more than 20 mV from that value at the start, or
VPB or VREF at the reference edge before the first step. VNB is not judged there, because it follows
the running ring away from the static point (by 22.5 mV at ss). Every change of a logic output is compared with its node,
as in the settling run.

The logic is reset for 1.5 cycles, the six registers are written on edges 3 to 8, and the bus then
reads COUNT. The logic settles the DCO for four cycles at the preset code, holds CAL for four cycles
from about edge 13 while it takes the count, divides the gains, and releases the divider near edge
36. At tt the first FB edge then lags REF by about 1.1 ns, which the proportional path takes out at
some 80 ps a cycle, so the late step is larger than that residue and the error changes sign at each
step. The run lasts ten cycles past the first step. The script then checks:

- check_count_ok: the COUNT register, in whole T2D delays, maps to a bin within one bin of the
  number of the T2D bench's thresholds below the CKV period measured while CAL is high.
- check_correction_ok: for each step, the change of the FB − REF error at the step and the change
  of the mean CKV period from the two cycles after the step to the two cycles after the loop's
  latency. The period must move against the error (a longer period when FB is early), by at least
  0.05 ps, after both steps, and the two errors must have opposite signs.

The analog power is the mean supply current from the cycle before the first step to the end, times VDD, with CKOUT and
CKADC loaded by 200 fF. The logic holds CKADC gated until LOCK, so check_ckadc_edges shows whether
the divide-by-L output ran in that window. power_mw adds the logic's power from its synthesized
netlist (``flow/logic_power.py``).

``make loop-full`` runs the same deck for 235 cycles with one late step at edge 160.

Results
-------

From development runs of the loop bench (``python3 benches/loop.py loop --corner C``), schematic. The
lock point and table come from the DCO transistors of each corner, the T2D thresholds from its
transfer run in the same bench. The tt run is on commit bcaf40f. At ss the bench stops in its T2D
transfer, where the FB-first fit is empty (``doc/failures/t2d-zero-bin.rst``), so the ss column comes
from a development copy in which the REF-first fit stood in for the FB-first one: its settling run is on
commit 354b23f and its check, run alone, on 4f6037b. That copy is not the bench, and its model figures
at ss rest on a T2D curve that the T2D bench rejects. The ff column is in the README, from CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss (REF-first fit both ways)
   * - loop_band / loop_fine
     - 5 / 114
     - 6 / 500
   * - loop_dco_pole_mhz
     - 65.75
     - 95.76
   * - loop_divm_preload / loop_divm_fb_delay_ps
     - 0 / 349.9
     - 0 / 457.1
   * - lock_error_ps (last 32 of 235 cycles)
     - 81.7
     - 139.5
   * - LOCK rise
     - 1,252 ns
     - 1,233 ns
   * - settle_ns / overshoot_pct
     - 119.3 / 21.8
     - 396.9 / 25.5
   * - model_settle_ns / model_overshoot_pct
     - 128.9 / 23.6
     - 524.9 / 27.9
   * - settle_error_pct / overshoot_error_pct
     - 8.0 / 8.1
     - 32.2 / 9.0
   * - check: CKV / CKV while CAL is high (MHz)
     - 604.5 / 604.1
     - 606.8 / 608.4
   * - check: COUNT, bin read / bin expected
     - 54, 22 / 22
     - 41, 20 / 20
   * - check: late step error / CKV period change
     - −1,259 ps / +15.4 ps
     - −1,302 ps / +14.7 ps
   * - check: early step error / CKV period change
     - +2,434 ps / −34.1 ps
     - +2,350 ps / −29.4 ps
   * - check_count_ok / check_correction_ok
     - 1 / 1
     - 1 / 1
   * - power: analog / CKADC / logic / whole (mW)
     - 4.96 / 0.32 / 3.99 / 9.27
     - 5.60 (analog)
   * - CPU: settling run / check
     - 1,514 s / 1,499 s
     - 1,592 s / 847 s

No logic output change was lost in any run. At ss the loop locks and the check passes, but the
settling is more than three times as slow as at tt, because the first threshold of 1.84 d0 widens
the zero bin and lowers the detector's gain. The model, given the REF-first curve on both sides,
makes it slower still (32% against the 20% of model_settling). The check at ss first counted one
reference edge too many (``doc/failures/loop-check-ss-ref-edge.rst``). At ff the check's DCO now
runs at the DCO bench's frequency, since every node of the DCO starts where the DCO alone puts it
(``doc/failures/loop-check-ff-ring.rst``). In CI on 1a764af the ff check gave CKV at 603.9 MHz,
COUNT 70 (bin 24, as the T2D transfer gives for the period), a late step of −1,248 ps with the
period 16.8 ps longer, an early step of +2,455 ps with it 31.3 ps shorter, and 4.61 mW of analog
power, in 2,149 s of CPU.

CPU of each bench in CI
-----------------------

From the CI run on commit 1a764af (clean clone, 8 cores, benches of the three corners run side by
side, with ``make loop`` at tt on another clone beside it): 99.0 minutes of wall time and 257
CPU-minutes for the whole of ``.ci/run``. Where the loop bench runs to its end it needs about 65
CPU-minutes a corner against its budget of 24, so the whole run is far over its budget of 145
CPU-minutes even with the loop bench stopping at ss after its T2D transfer, and a machine of 2 cores
would not finish it inside 120 minutes. Runs side by side on 8 cores take more CPU than alone: the
development runs at tt gave 1,514 s for the settling run and 1,499 s for the check.

.. list-table::
   :header-rows: 1

   * - Bench, part (CPU)
     - tt
     - ss
     - ff
     - Budget a corner
   * - blocks: DCO tuning, pushing, power and start-up
     - 475 s
     - 439 s
     - 536 s
     -
   * - blocks: T2D transfer
     - 372 s
     - 331 s
     - 461 s
     -
   * - loop: settling run
     - 1,845 s
     - not run
     - 2,358 s
     -
   * - loop: ten-cycle check
     - 1,774 s
     - not run
     - 2,149 s
     -
   * - loop: whole bench, budget
     -
     -
     -
     - 24 min

The loop bench is over its budget in its two long runs, the settling run and the ten-cycle check,
each with the T2D and reference buffer on transistors at every time point and, in the check, the
whole DCO with its ring at two cells a stage. Looser solver settings were tried on 80 cycles of the
settling run at tt: steps of up to 1 ns in place of 250 ps saved 7%, and ``reltol`` = 2e-3 saved 30%
but moved the reference buffer's delay by 20 to 30 ps and its dither steps with it, so neither was
kept. The check already takes the 33 ps steps that a 600 MHz ring needs.