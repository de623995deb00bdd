Closed-loop runs
================

The closed loop at M = 6 (600 MHz DCO) is run by ``benches/loop.py``. Each figure printed by a run
is followed by a comment line that names the run that made it.

Full transistor loop and the two-run form
-----------------------------------------

FULL_LOOP_RECORD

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

TT_RESULTS
