Design review
=============

The plan was reviewed in four rounds by reviewers who had no part in it. Each finding came with a
failing case, and the fix is folded into the design. The last column names the test or run that
covers the finding. A row whose figure is not met yet stands in ``signoff/pending`` with its
reason, and the column says so.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With G·Kp = 0.12 the open loop carries the logic's latency, so the closed loop peaks and is
       3 dB down at 3.9 MHz, 56% above fref/40.
     - critical
     - Bandwidth taken from the discrete closed loop with its latency and the DCO pole; nominal
       gain lowered (now G·Kp = 0.076 with four samples, see T1).
     - ``tests/test_model.py`` (discrete loop against a hand-computed case); bandwidth_ratio in
       the blocks bench at every corner.
   * - R2
     - A band search at mid code leaves the target outside the chosen band; the divider's restart
       latency biases each trial.
     - critical
     - Trials at code 118, fine trials, confirm at 40 and 983, neighbour retry; divider preloaded
       so the first FB edge falls within one CKV period of its REF edge.
     - Logic bench group ``band_step`` (every M, eight target positions across each band step, tt,
       ss and ff, restart error both ways); ``divm_restart_in_period`` in the blocks bench.
   * - R3
     - The DCO's corner factors run the wrong way over temperature, and the range has no margin.
     - critical
     - Bias current flat over temperature, swing from the same resistor type, range sized 10%
       beyond 400 and 800 MHz.
     - dco_fmin, dco_fmax, band_overlap in the blocks bench at every corner; crossing runs in
       ``doc/crossings.rst``.
   * - R4
     - A current-fed single-ended ring breaks the one-point gain estimate.
     - critical
     - Fixed-swing differential ring with replica-biased loads, α table over M.
     - Blocks bench: α and intercept per band at every corner (``dco_alpha_*``).
   * - R5
     - Count quantization is ±6.5%, not ±6%, because one DCO period lands in the growing stages.
     - major
     - LUT at geometric bin centres, ±7% in the bandwidth budget.
     - ``tests/test_rtl.py`` (LUT against the formula); the model's count per M in the blocks
       bench (``count_q_m*``).
   * - R6
     - Loss of lock set in T2D LSBs trips on the bench's phase step at ff.
     - major
     - Loss of lock at M·count/8, CAL samples dropped by tag.
     - Logic bench group ``phase_step`` (±d0, ±0.6 ns and +1 ns at tt, ss and ff);
       lock_detect in the loop bench.
   * - R7
     - Acquisition has no time-out, so a target just outside the range hangs with LOCK low.
     - major
     - 1,000-cycle time-out and the 16-cycle rail rule, neighbour band once, then cal_fail.
     - Logic bench groups ``cal_fail``, ``range_edge``, ``acquire_timeout`` and ``rail_rule``.
   * - R8
     - The full transistor loop takes two to three times its CPU estimate.
     - major
     - Two-run form in CI; ``make loop-full`` recorded.
     - ``doc/loop.rst`` (recorded CPU).
   * - R9
     - CI time leaves out fault reruns and repeated block runs.
     - major
     - Benches measure only what their rows need; faults aim at short benches.
     - CPU of each bench in ``doc/loop.rst``; CI time in each closing record.
   * - R10
     - CKADC gets runt pulses on enable and on an L change.
     - minor
     - Kit clock gate, l_sel changed with the gate closed, no relock on an L write.
     - ``benches/dividers.py``: shortest CKADC pulse over an L sequence at every corner.
   * - R11
     - The logic's power was budgeted low.
     - minor
     - Budget corrected; logic power from its synthesized netlist.
     - power row in the loop bench (``power_logic_mw``).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In lock the T2D is a bang-bang detector, so normalization does not set the bandwidth.
     - critical
     - Subtractive dither of the reference edge, now eight positions of 5·d0/8 (see U2);
       bandwidth from the simulated staircase with dither and jitter.
     - ``tests/test_model.py`` (dithered staircase gain); dither positions in the blocks bench
       (``dither.worst_error_d0``); bandwidth_ratio at every corner.
   * - S2
     - Acquisition overshoot hits the fine-code rail in both bands and sets cal_fail.
     - major
     - Two fine-code trials after the band is chosen, acquisition from the middle of what is left.
     - Logic bench group ``lowest_gain`` (codes 118 and 905 at ss, M = 8).
   * - S3
     - Changing L can put a runt pulse on CKADC.
     - major
     - adc_en retimed by two flip-flops on the falling edge of the mux output.
     - ``benches/dividers.py`` (divl_min_pulse_ns over an L sequence); logic bench ``write_l``.
   * - S4
     - A cycle slip at a trial's sampling instant turns its sign.
     - major
     - Majority of the signs of the last nine samples.
     - Logic bench group ``trial_slip``; planted fault ``tests/faults/logic_vote_last_sample.patch``.

The first closed loop as built
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The band search is a stub and acquisition can hang.
     - critical
     - Search, time-out and rail rule of the sequence.
     - Logic bench groups ``cal_fail``, ``acquire_timeout``, ``rail_rule``; lock_time.
   * - D2
     - The sample-to-DAC path takes 38.5 ns at the slow Liberty corner.
     - critical
     - Four samples of latency, Booth products in the first stage.
     - ``flow/timing_estimate.py`` (sample-to-DAC slack); setup_slack in the flow, pending.
   * - D3
     - ``make loop`` fails at tt where CI recorded lock; the two paths simulate different netlists.
     - critical
     - ``make loop`` runs signoff's bench; divider and DCO internals traced; named failures.
     - ``tests/test_closedloop.py`` (the XSPICE divide-by-M's restart rule at four M and preload
       pairs, the lost-output check each way and with broken input); the settling run's and the
       check's own comparison of every logic output change with its node. ``d_cosim`` dropped
       outputs posted in rejected time steps, so the behavioural DCO and divider now sit in the
       netlist as XSPICE models (``doc/failures/loop-lost-fb-edge.rst``).
   * - D4
     - The lock rows do not measure lock.
     - major
     - Settling run until 32 settled cycles after the step, LOCK before the step, window
       M·count/80.
     - lock_tt, lock_corners and lock_detect in the loop bench.
   * - D5
     - The ten-cycle transistor check cannot fail and does not start in lock.
     - critical
     - Every analog block on transistors with the logic acting, reference stepped each way; every
       DCO node starts at the DCO's own operating point, and the bias is checked within 20 mV at the
       start and before the first step.
     - lock_check_count and lock_check_correction; ``tests/test_closedloop.py`` (count and
       correction verdicts, the bias each way) and ``tests/test_dco.py`` (the DCO's node list).
       Met at tt and ff in CI on 1a764af; not taken at ss, where a development check with the
       REF-first curve both ways passed. The DAC cells' false state at the top's operating point had
       made the ff check's DCO run 27% fast (``doc/failures/loop-check-ff-ring.rst``).
   * - D6
     - The settling run is only partly fitted to its corner.
     - major
     - Pole from a fine-code step and restart timing from the divider bench in the same run.
     - Loop bench: ``loop_dco_pole_mhz``, the DCO table from the lock point, and
       ``loop_divm_preload`` and ``loop_divm_fb_delay_ps`` from four releases of the divide-by-M
       transistors around its aperture (0 and 350 ps at tt in a development run);
       ``tests/test_dividers.py`` for the restart rule.
   * - D7
     - The T2D has no zero bin and its first threshold is an offset.
     - critical
     - Start path retrimmed so each side reads 0 below t1, t1 within 15% of d0; the edge selects
       hold the arbiter until the chain reset, so sign and chain are frozen first.
     - T2D bench (``benches/t2d.py``), ``tests/test_t2d.py``; row t2d_d0 in
       ``signoff/rodac_t2d.toml``. Met at tt (1.08·d0 each way); open at ss (1.84·d0, FB-first fit
       empty) and ff (0.63 and 0.86·d0); the snapshot, copied-path and replica-capture attempts
       are in ``doc/failures/t2d-zero-bin.rst``.
   * - D8
     - At the slow corner the PFD and T2D cannot measure every cycle.
     - major
     - Shorter chain, capture before reset, re-arm on the chain's reset, bounded PFD reset.
     - T2D bench case of a 9 ns interval followed by a 1 ns one, at every corner. Met at tt and
       ff; at ss the chain reset ends about 1.5 ns too late and the measurement is lost.
   * - D9
     - The T2D bench checks too little.
     - major
     - Slots of the interval plus 4 ns; failures on a missed code, an empty fit interval or a
       non-monotonic code.
     - ``tests/test_t2d.py`` (fit with known answers, both signs, garbled input). The bench also
       checks in every measurement that the arbiter and the chain's start are released at least
       150 ps after the freeze (``doc/failures/t2d-arbiter-release.rst``).
   * - D10
     - Flicker in the ring's current mirror sinks the jitter row.
     - critical
     - Long, degenerated mirror and tails; DAC at four times the current, two cells a ring stage.
     - ``benches/ring_noise.py`` (impulse sensitivity and ``.noise``, the swing reference counted);
       jitter row, open: −88.3 dBc/Hz at tt and about 21 ps of jitter
       (``doc/failures/dco-phase-noise.rst``).
   * - D11
     - The divide-by-M restart synchronizer can load a second token.
     - major
     - Two static kit flip-flops on the divider clock.
     - ``benches/dividers.py`` aperture sweep (``divm_aperture_failures``).
   * - D12
     - The CAL mask flip-flop has no reset.
     - minor
     - Reset from RST_N.
     - T2D bench; Icarus reset test.
   * - D13
     - The DCO gain table does not follow the DCO.
     - minor
     - α and X_b by band (α_b in q0.8, 16 entries), centred over the DCO bench at tt, ss and ff at
       every lock point of 400 to 800 MHz. The worst gain error there is ±3.9% (band 3, ss and
       ff), within the ±4% line.
     - Blocks bench (α per band, DAC ratios, gain error of the table at each M); model rows;
       ``tests/test_rtl.py`` (gains of the RTL against the model).
   * - D14
     - Netlists written by scripts, no wire loads in the top level, machine paths.
     - minor
     - Hand-written netlists with wire loads, run folders under ``build/``.
     - Every netlist in ``circuits/`` is a source file.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The bandwidth budget's factor of 1.2 does not hold with four samples of latency.
     - major
     - Nominal G·Kp = 0.076, gain error budget ±17%.
     - ``tests/test_model.py`` (2.43 MHz nominal, +19% and −22% at ±17%).
   * - T2
     - A dither step that tracks t1 sets the gain to d0/t1.
     - major
     - Dither steps of d0/4 from a replica of the linear stage, replaced by the eight-position
       dither of U2, because the model showed the FB-first first threshold still moving the gain
       in lock (``doc/failures/model-dither-first-threshold.rst``).
     - Dither bench at every corner; bandwidth_ratio.
   * - T3
     - The ring's phase-noise target does not give its line of the jitter budget.
     - major
     - Free-running targets of −98 dBc/Hz at tt and −95 dBc/Hz at ss.
     - ``ring_l1m_dbc`` in the blocks bench; jitter row.
   * - T4
     - The hold after CAL is one cycle short once the datapath is pipelined.
     - minor
     - CAL tag carried down the pipeline; tagged samples dropped.
     - ``tests/test_rtl.py``. The logic bench has no case that fails without the tag, because
       normalization lasts past the CAL samples.
   * - T5
     - The CPU budget did not add up.
     - minor
     - 14 + 24 + 2 minutes a corner, 145 in all.
     - CPU of each bench in ``doc/loop.rst``.
