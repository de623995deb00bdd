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
     - lock_tt, lock_corners and lock_detect in the loop bench (met at tt, ss and ff in development
       runs of the loop bench on 7b29780: 8.1, 34.5 and 13.1 ps, LOCK held).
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
       made the ff check's DCO run 27% fast (``doc/failures/loop-check-ff-ring.rst``). At ss the
       PFD measured the reference edge that came with the release, so the check ran one cycle off
       (``doc/failures/pfd-release-race.rst``); met at tt, ss and ff in development runs on 7b29780.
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
       ``signoff/rodac_t2d.toml``. Measured directly (see U3), t1 is about one d0 each way at tt and
       ss, but the bins alternate at ss, and t1 is 0.32·d0 at ff; the snapshot, copied-path,
       replica-capture and shared-path attempts are in ``doc/failures/t2d-zero-bin.rst`` and
       ``doc/failures/t2d-shared-path.rst``.
   * - D8
     - At the slow corner the PFD and T2D cannot measure every cycle.
     - major
     - Shorter chain, capture before reset, re-arm on the chain's reset, bounded PFD reset.
     - T2D bench case of a 9 ns interval followed by a 1 ns one, at every corner. Met at tt and
       ff; at ss the chain reset ends about 1.5 ns too late and the measurement is lost.
   * - D9
     - The T2D bench checks too little.
     - major
     - Slots of the interval plus 4 ns; failures on a missed code, a non-monotonic code, a wrong
       sign, or a first threshold or bin outside its window; thresholds measured directly (U3).
     - ``tests/test_t2d.py`` (known answers, both orders, a missing slot, garbled input). The bench
       reads only the T2D's and the PFD's ports, so the release margins after the freeze of
       ``doc/failures/t2d-arbiter-release.rst`` are no longer printed.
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

Review of the corners work as built
-----------------------------------

The T2D was swept in fine steps at tt, ss and ff, the ring's noise taken at its own lock points, the
model's jitter and bandwidth recomputed, the ten-cycle check run with the sign stuck, and ``make loop``
tried on a fresh machine. Rows U5, U6, U7, U10 and the DCO part of U11 belong to the DCO and logic work
that follows, and are open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The T2D starts and stops through separate paths of 493 and 568 ps at tt, whose difference
       scales unlike d0, so t1 runs from 0.36 d0 at ff to 1.18 d0 at ss.
     - critical
     - One shared path: an error pulse starts and freezes the chain, the second edge passes a
       replica of S stages, the sign arbiter beside the path. Not in the circuit yet: the domino
       form gave t1 of 0.82 to 1.37 d0, and the latest, with the stop path's excess made of chain
       stages, 0.89 to 1.19 d0 (FB first 1.18 at tt and 1.19 at ss) with every linear bin within
       0.89 to 1.09 d0 (``doc/failures/t2d-shared-path.rst``).
     - T2D bench of ``signoff/rodac_t2d.toml`` at tt, ss and ff (t2d_d0/schematic, pending).
   * - U2
     - With dither steps of d0/4 the loop sits on one sign crossing, and the average gain runs from
       0.79 to 1.35 with the FB-first t1.
     - critical
     - Eight positions DIT·5d0/8 as taps of one line of T2D-stage units, stepped 0, 4, 2, 6, 1, 5,
       3, 7, with 5 LSB per step taken back in the logic; the model's detector takes the measured
       positions and thresholds.
     - Dither bench at every corner (``dither.worst_error_d0``); ``tests/test_model.py`` (a uniform
       staircase gives 1.00, t1 = 0.85 d0 at 0.3 d0 of jitter against a closed form); logic bench;
       bandwidth_ratio (met at tt, ss and ff in CI on 5e9cd20: 9.0, 18.9 and 8.5%).
   * - U3
     - The T2D bench fits a staircase of assumed spacing and misreads its thresholds (1.84 d0 and an
       empty fit at ss, 0.63 d0 at ff).
     - major
     - Thresholds measured directly each way, brackets of at most d0/10 around t1 and thresholds 1
       to 8, odd and even stages apart, one interval a bin beyond; the model takes them as measured.
     - ``tests/test_t2d.py`` (a staircase with a known t1, odd and even skew both ways, a missing
       slot and a missed code that must fail); T2D bench and blocks bench at every corner.
   * - U4
     - At ss the measurement after a saturated one is lost: the chain reset ends after the next start.
     - major
     - A saturated measurement ends at the last stage, which starts the capture and the reset. Part
       of the shared-path T2D, not in the circuit yet.
     - T2D bench case of 9 ns then 1 ns with the dither stepping from 7 to 0 (fails at ss, pending);
       9.5 ns then 1 ns recorded as a listed miss.
   * - U5
     - The DCO's mirror and swing loop are noise sources of their own; −139.4 dB figure of merit.
     - critical
     - Ring stacked under the DAC. Open.
     - jitter row (pending).
   * - U6
     - The model holds the 600 MHz noise at every M; at M = 4 the ring gives 27.8 ps.
     - major
     - Noise at the lock point of each M. Open.
     - jitter row (pending).
   * - U7
     - The DCO's bias settles with a time constant near 35 µs against the sequencer's 1 µs wait.
     - major
     - Start-up hold shorting the gate filters, VPB carried by a copy of the multiplier's diode
       branch; the sequencer waits 800 cycles. A fast phase after the hold, for ramps up to 1 ms
       (``doc/failures/dco-bias-slow-ramp.rst``).
     - lock_time row after 1 µs and 100 µs ramps, from the DCO's transistor cold start at each
       corner in the blocks bench; bias_start_error and lock_time_slow_ramp rows.
   * - U8
     - The ten-cycle check starts from the presets and cannot see LOCK or the integral path.
     - major
     - TEST preset of the locked state: band, fine code, integrator and gain from the presets, LOCK
       asserted at the release, both filter paths acting; the count taken on transistors by CAL.
     - ``tests/test_closedloop.py`` (the verdict code on a right, a wrong, a stuck, a short and a
       count-off waveform; the preset locked state in Icarus against the preset start);
       lock_check_count and lock_check_correction, met at tt, ss and ff in development runs of the
       loop bench on 7b29780, with the error taken against the reference edge without its dither
       (``doc/failures/loop-error-dithered-reference.rst``) and the PFD released on a falling
       reference edge (``doc/failures/pfd-release-race.rst``).
   * - U9
     - CI took 99 minutes and 257 CPU-minutes on 8 cores with the loop bench cut short at ss.
     - major
     - Settling run and check side by side, register program shortened. The T2D transfer measured
       directly costs 22 to 30 CPU-minutes a corner, so the budget is still missed.
     - CPU of each bench in ``doc/loop.rst``; ``cpu-budget`` in ``signoff/pending``.
   * - U10
     - The logic is about 7,600 cells and 3.99 mW with −1.48 ns of setup slack at ss_100C_1v60.
     - major
     - At most 3,000 cells and 1.5 mW. Open; the eight-position dither and the preset locked state
       took it to about 8,700 cells and −4.39 ns.
     - ``flow/timing_estimate.py`` and ``flow/logic_power.py`` (recorded); ``logic-budget`` in
       ``signoff/pending``.
   * - U11
     - The settling top is written by a script without the top's wire loads; the gain table is a
       power law through two codes; the logic bench's corner files are old; ``make loop`` needs SciPy.
     - minor
     - The settling run is the hand-written deck ``benches/settling.sp`` with the top's wire loads.
       The gain table, the corner files and the install step are open.
     - ``tests/test_closedloop.py`` (every wire load of the settling top against ``rodac_top.sp``).
   * - U12
     - The settling figure's 150 ps tolerance sits at the loop's overshoot, so it jumps with small
       changes; at M = 4 and 8 the transistor loop's speed differed twice over.
     - major
     - Tolerance 10% of the step, each response timed against its own settled value. The speed over
       M came from a DIV write lost in the logic's reset, so the logic normalized with M = 6; RST_N
       now rises half a cycle in (``doc/failures/loop-div-write-in-reset.rst``).
     - ``tests/test_closedloop.py`` (register timing, settling against the own lock point);
       ``make loop-m`` (M = 4 and 8 at tt, not recorded yet, pending).

Review of the plan as revised after it
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A stacked ring at 1.71 V leaves the DAC 0.73 to 0.77 V, where the first PMOS band cell loses 9
       to 19% of its current.
     - major
     - Headroom line in the DCO budget. Open.
     - DCO rows at every corner (met on the present DCO); the stacked DCO is not built.
   * - V2
     - Independent errors of ±3% on the dither positions spread the gain from 0.76 to 1.26.
     - major
     - Positions as taps of one line of identical units, each within ±0.02 d0.
     - Dither bench at tt, ss and ff (met); ss_cold, ff_hot and 16 mismatch seeds at tt (``make
       dither-mc``) miss, listed in ``signoff/pending``.
   * - V3
     - A saturated measurement of the shared-path T2D overlaps the next edge at ss.
     - major
     - The last stage starts the capture and the reset; re-arm only with the reset complete and UP
       and DN low. Part of the shared-path T2D, not in the circuit yet.
     - T2D bench case of 9 ns then 1 ns at every corner (pending at ss).
   * - V4
     - The CPU budget did not follow the measured benches.
     - major
     - Budget from the measured benches; the loop's two runs side by side.
     - CPU of each bench in ``doc/loop.rst``; ``cpu-budget`` in ``signoff/pending``.
   * - V5
     - Budget lines: the DCO's jitter line, the normalization cycles, the bandwidth cell and the
       logic's power line.
     - minor
     - Lines corrected in the plan; the logic's power taken from its synthesized netlist.
     - power row (``flow/logic_power.py``).
   * - V6
     - The shared path swallows pulses under about 2.4 d0; even stages freeze late.
     - major
     - Second edge through a replica of S stages, pulse former set by the first and reset by the
       delayed second edge, odd and even enables skewed. Tried with a five-stage replica and one
       NMOS enable on domino stages; not in the circuit yet.
     - ``doc/failures/t2d-shared-path.rst``; T2D bench (pending).
