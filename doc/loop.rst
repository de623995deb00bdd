Closed-loop runs
================

The closed loop at M = 6 (600 MHz DCO) is run by ``benches/loop.py``. Each figure printed by a run
is followed by a comment line that names the run that made it.

Full transistor loop and the two-run form
-----------------------------------------

The whole closed loop on transistors (every analog block and the kit buffers at the logic boundary,
the logic in ``d_cosim``), ``make loop-full`` at tt, was started on 2026-12-20 at a low scheduling
priority beside the CI run. It had simulated 1.10 µs of the 2 µs run after 55 minutes of CPU and
was stopped there at the end of the session, so its lock figures were not reached. The measured
rate gives about 1 hour 40 minutes of CPU for the whole run at one corner, well over 30 minutes.

Bench ``loop`` therefore uses the two-run form at every corner:

1. The lock point: the band search at code 118 and the chosen band's row of the DCO table, on the
   DCO transistors at that corner.
2. The T2D transfer on transistors at that corner, for the model.
3. The settling run, 2 µs: reference buffer, PFD and T2D on transistors, the logic in ``d_cosim``,
   every bridge driving or loaded by a kit ``buf_2``; the DCO and divide-by-M are behavioural
   (``benches/rodac_behav.v``), fitted to the corner's DCO row, with the current-node pole of the
   plan (30 MHz) and the transistor divider's restart rule (FB M + 1 CKV edges after the edge that
   sees RESTART low). The logic runs the preset path: DIV, BAND, FINE, TEST.preset and CTRL.enable
   are written, normalization runs at the preset code, RESTART is released, the proportional path
   aligns the phase for 32 samples, then the PI filter runs. REF is delayed by 0.6 ns at 1.3 µs.
   lock_error_ps is the largest REF-to-FB error over the last 32 reference cycles; settling is the
   time after the step until the error stays within a quarter of the step (150 ps) of zero, and
   overshoot is the error's excursion past zero in percent of the step.
4. The model (``model/loop.py``) runs the same step at the same lock code with this corner's DCO
   row and T2D thresholds; settle_error_pct and overshoot_error_pct compare it with the settling run.
5. Ten reference cycles of the whole analog core on transistors (``rodac_top``), with the logic's
   outputs held by the bench at the lock code: CAL at REF edge 1, RESTART released after edge 2, REF
   delayed by 0.6 ns from edge 5. The count read after the CAL edge is compared with the count that
   the T2D thresholds give for the measured CKV period, each code after the release with the code
   that the thresholds give for the waveform's own REF-to-FB error, and the fine code that the
   logic's arithmetic computes from the codes after the step must move the DCO the right way.
   The supply current of this run gives the analog power.
6. The logic's power from its synthesized netlist (``flow/logic_power.py``): Yosys onto the kit's
   cells, a gate-level Icarus run of the locked loop for the activity, OpenSTA at the typical
   Liberty corner. The clock tree is not built, so its power and the clock net's are not included.

Results at the typical corner
-----------------------------

From ``signoff run signoff/rodac.toml`` in CI on commit 8ca62d9 (2026-12-20), bench ``loop`` at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - lock point
     - band 6, fine code 260
     - band search on the DCO transistors
   * - lock_error_ps
     - 121.9
     - settling run
   * - lock_detected
     - 1 (LOCK rose at 1.29 µs and held)
     - settling run
   * - settling time / overshoot
     - 146.8 ns / 22.1%
     - settling run
   * - settling time / overshoot
     - 137.3 ns / 24.2%
     - model at the same corner and code
   * - settle_error_pct / overshoot_error_pct
     - 6.5 / 9.7
     - model against the settling run
   * - CPU of the settling run
     - 2,542 s
     - settling run
   * - power_mw
     - 5.93 (analog 4.31, logic 1.62)
     - ten-cycle transistor check and the logic netlist

In that CI run the ten-cycle check started CAL 10 ns after the start, while the DCO was still
settling from its operating point (its first periods run near 1 GHz), so it read a count of 16
against the 19 that the thresholds give at the final 610 MHz, and its power included the start-up.
The check now lets the DCO settle for six cycles first (commit 32e0f71). Its own run at tt then gave
a count of 19 against 19 expected (CKV at 612 MHz in the calibration cycle), no code mismatch after
the release, the fine code moving down after the step as the error asks, and 3.45 mW of analog
power, so power_mw = 5.07 mW.

At ss the bench stops in the T2D transfer: near zero a stop is lost, the fitted first threshold
comes out negative and the script exits. At ff the same CI run's settling run gave a lock error of
123.9 ps with LOCK held from 1.30 µs, 125.4 ns of settling and 23.2% overshoot (band 4, fine code
671), read from its waveform files with the bench's measurement code.
