Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below came with a failing case. The fix is folded into the design, and the last
column names the test or run that covers it. "Planned" means that the part is not built yet; its
row stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With G·Kp = 0.12 the open loop carries z⁻³ (sample at k+1, DAC at k+2), so the closed loop
       is 3 dB down at 3.9 MHz, 56% above fref/40.
     - critical
     - Nominal G·Kp = 0.085 (2.48 MHz, 2.1 dB peaking, 56° margin), default gains at half that,
       bandwidth taken from the discrete loop with its latency and the DCO pole.
     - ``tests/test_model.py`` (discrete closed loop against a hand evaluation, both gains).
       The bandwidth_ratio row is planned: it needs the detector gain in lock (second review, case 1).
   * - R2
     - A band search at mid code leaves a 513 MHz target outside the chosen band at M = 5; the
       divider's restart latency biases each trial by up to 3.5%.
     - critical
     - Trials at code 118, confirm at 40 and 983, neighbour retry; the divider holds a preloaded
       state in restart so that the first FB edge falls within one CKV period of the next REF edge.
     - Preloaded restart: ``benches/dividers.py`` (restart error per M at every corner).
       Band search and its logic bench: planned.
   * - R3
     - A β-multiplier on one resistor type makes the DAC current 1.9× at 125 °C and 0.55× at
       −40 °C, so the range fails at the crossings.
     - critical
     - Composite bias resistor (xhigh poly with a positive-TC diffusion resistor), ring swing from
       the same resistor type, 10:1 DAC span, range sized 10% beyond 400 and 800 MHz.
     - blocks bench: dco_fmin, dco_fmax and band_overlap at every corner; crossings run once,
       recorded in ``doc/blocks.rst``.
   * - R4
     - A current-fed single-ended ring has α from 0.87 to 0.53 over corners, so a one-point gain
       estimate is off by up to 36%.
     - critical
     - Fixed-swing differential ring with replica-biased loads, α table over M.
     - blocks bench: α and intercept per band at every corner (``dco_alpha_*``, ``dco_intercept_*``).
   * - R5
     - The count lands in the growing stages, where a bin is 14% wide; averaging cannot help.
     - major
     - LUT at geometric bin centres, ±7% in the bandwidth budget.
     - ``tests/test_rtl.py`` (LUT against the formula); count against the T2D curve at each corner:
       planned with the model's bandwidth row.
   * - R6
     - Loss of lock set in T2D LSBs trips on a 1 ns step at ff; CAL samples reach the filter.
     - major
     - Loss of lock at M·count/8, filter held two cycles after CAL, a 0.6 ns bench step.
     - ``tests/test_rtl.py`` (both loss-of-lock rules, the hold after CAL); loop bench
       lock_detected with the 0.6 ns step.
   * - R7
     - Acquisition has no time-out, so a target just outside the range hangs with LOCK low.
     - major
     - 1,000-cycle time-out and the rail rule in acquisition, then cal_fail.
     - Planned with the band search and the logic bench.
   * - R8
     - The full transistor loop is two to three times its CPU estimate.
     - major
     - The CPU time of the full run at tt is measured; over 30 minutes the CI loop bench is the
       two-run form, and the full run is ``make loop-full``.
     - ``doc/loop.rst`` (recorded CPU time); loop bench (two-run form).
   * - R9
     - CI time leaves out fault reruns and repeated block runs.
     - major
     - Each bench measures only what its rows need; faults aim at short benches.
     - The CI time in each closing note.
   * - R10
     - CKADC gets runt pulses on enable and on an L change.
     - minor
     - Kit clock gate, l_sel changed only with the gate closed, no relock on an L write.
     - ``benches/dividers.py`` (shortest CKADC pulse over an L-change sequence).
   * - R11
     - The logic power was budgeted low.
     - minor
     - Budget corrected; the logic's power comes from its synthesized netlist.
     - power row: planned (the logic's share is not in the figure yet).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In lock the T2D reads only ±0, so the detector gain is d0/(σ√(2π)), about 3 at the slow
       corner and 1 at the fast one; a bandwidth row computed with unit gain passes while the real
       bandwidth varies severalfold.
     - critical
     - To be chosen with the jitter model (dither across d0 is one way). The bandwidth row must
       come from the simulated staircase with jitter present.
     - Planned: bandwidth_ratio stays pending until then.
   * - S2
     - Acquisition overshoot at the lowest gain hits the fine-code rail in both bands and sets
       cal_fail on a good part (targets at codes 118 and 905).
     - major
     - Two more binary-search trials on the fine code, acquisition from the middle of what remains.
     - Planned with the band search; logic bench cases at codes 118 and 905 at the lowest gain.
   * - S3
     - Changing L with the gate open can cut a CKADC pulse; adc_en crosses into the divided clock
       with no synchronizer.
     - major
     - adc_en retimed by two flip-flops on the falling edge of the mux output inside the divider,
       l_sel changed 16 reference cycles after adc_en falls, then the gate reopens.
     - ``benches/dividers.py``: divl_min_pulse_ns over an L 1 → 8 → 2 sequence at every corner;
       ``tests/test_rtl.py`` (L-only change sequence).
   * - S4
     - A cycle slip at a band trial's sampling instant gives a single sign the wrong way and ends
       in cal_fail.
     - major
     - Each trial decided by the majority of the signs over its last nine cycles; the PFD's reset
       window in the logic bench's model.
     - Planned with the band search and the logic bench.
