CI over 120 minutes with the DCO's cold start last in the blocks bench
=====================================================================

What failed
-----------

``.ci/run`` on commit e6096e3 did not end inside CI's 120 minutes: the run was stopped at 7,200 s.
In the project's own run of the same commit on 8 cores, which shared the machine with development
runs for its first 46 minutes, the blocks bench at tt and ff was still in the ring's transistor cold
start 130 minutes in.

Cause
-----

The blocks bench ran its parts one after another: the DCO tuning bench, the T2D transfer, the dither
and divider benches, the pole and noise runs, and only then the DCO's transistor cold start, which
needs nothing but the M = 6 lock code from the DCO table. That run is the longest of the bench, and
it grew with the bias's fast phase, which the ring deck keeps on for its whole record.

.. list-table::
   :header-rows: 1

   * - Ring's cold start at tt, band 5 code 118, to 11 µs (CI deck, run alone)
     - CPU (s)
     - Time points
   * - bias with the start-up hold only (826b458)
     - 1,699
     - 369,343
   * - bias with the fast phase (5d245d9)
     - 1,965
     - 369,265

The time points are set by the deck's 30 ps largest step, which matches the tuning bench's fifty
steps a cycle, so the 16% is more work a time point, not more points. The two bias and DAC records of
the slow-ramp cold start then came after it, 40 to 102 s each. In the CI run on e6096e3 the cold start
began 80 minutes into the blocks bench at ss and took 55 minutes there.

The loop bench's settling run and check, the longest chain of the whole CI, also ran at a lower
priority (``nice 5``) than the blocks benches beside them.

Fix
---

- The blocks bench starts the ring's cold start as soon as the DCO table gives the lock code, as a
  second ngspice process, and awaits it by its process id just before the lock rows, so its CPU is
  its own (``bias_start_cpu_s``). The T2D transfer and the other block runs go on beside it.
- The loop bench runs its lock point, pole and divider restart in a second thread beside its T2D
  transfer.
- Priorities: every bench runs at the normal priority, and only the blocks bench's cold start, which
  has time to spare beside the rest of its bench, runs 10 lower (``spice.GIVE_WAY_NICE``). Before,
  the loop bench's settling run and check ran 5 lower than everything else.

No deck, circuit, logic or model changed, so no figure moved.

What was tried and not kept
---------------------------

- Everything at one priority (CI run on b834592): 55 minutes in, the loop bench had only just
  started its settling run, which then had about three quarters of a core among twelve runs. It
  was going to end well past the loop bench's 110 minutes, and its runs were stopped 84 minutes in;
  the blocks benches then ended 90 minutes in with all their rows (669 CPU-minutes of user time for
  the whole run up to there).
- The whole blocks bench 10 lower (CI run on 2c7d3c5): while the settling runs and checks ran, the
  blocks bench's chain had about two cores among nine runs, so it would have ended after the loop
  bench. Its processes were moved back to the normal priority 60 minutes into that run. The T2D
  bench of ``rodac_t2d.toml``, also 10 lower there, did not finish inside its 60 minutes at any
  corner, where it had ended before (failing its own checks at ss and ff), so it runs at the normal
  priority again. That run ended after 124.6 minutes (645 CPU-minutes of user time): the loop bench
  ended at ss in 108 minutes and was stopped at its 110-minute limit at tt and ff.

Second fix: the settling run first, and a shorter ring record
-------------------------------------------------------------

The order above still left 124.6 minutes, because the loop bench's longest chain was its T2D
transfer and then its settling run, about 35 and 70 CPU-minutes under full load, one after the
other, while the ring's cold start took 46 to 57 CPU-minutes a corner in the blocks bench.

- The settling run needs the lock point, the pole and the divider restart but not the T2D, so the
  loop bench's second thread starts it as soon as they are known, a few minutes into the bench. Its
  length can then no longer come from the model, which needs the T2D's thresholds: it is fixed at
  300 cycles, enough for 773 ns of the model's settling with half again to spare (729 ns at ss, the
  slowest corner, in the CI run on 2c7d3c5). Once the transfer is done the bench prints the cycles
  that the model needs (``settling_cycles_needed``) and fails if they are more. The check, whose GAIN
  preset comes from the model, starts then, beside the settling run.
- The ring's cold start ran 2 µs past the sequencer's wait, 11.1 µs in all. Against the bias and DAC
  records of the same lock code at tt, ss and ff, the ring's frequency scale over the bias's stays
  within 0.1% from 3.5 µs after the ramp's end, while the ring itself comes within 1% of its table at
  3.2 to 3.5 µs. The ring's record now runs 5 µs past the ramp's end (6 µs in all), and the bias
  record, scaled to meet it there as before, carries it on through the wait. The joint fails unless
  the ring's scale over the bias's moves by less than 0.2% over the ring record's last microsecond
  (0.005 to 0.025% on those records). On the records of the CI run on 2c7d3c5, spliced at 5 µs, the
  scale at the end of the wait moves by 0.013 to 0.016% against the ring's own.

Result, CI run on 58d0fcb (clean clone, empty HOME, 8 cores, nothing else running): ``.ci/run``
passed in 88.4 minutes with 646 CPU-minutes of user time. The settling runs started about 4 minutes
in and ended 81 to 88 minutes in, the last runs of the whole CI; the ring's cold starts took 1,063 to
1,131 s of CPU each at the lower priority and ended 79 to 81 minutes in, the blocks benches 81 to 82;
the T2D benches of ``rodac_t2d.toml`` ended 45 to 52 minutes in, inside their 60. lock_time is 15.58, 16.01 and
14.32 µs at tt, ss and ff (15.61 at tt before, the ss and ff figures unchanged) and
bias_start_error 0.05, 0.45 and 0.05% (0.07 at ff before, from the scale at the wait after the 1 µs
ramp: 1.00054 against 1.00068).

What remains
------------

On 8 cores the whole run is bound by its CPU, and on this machine a run takes about a third more CPU
under full load than alone (the ring's cold start at tt: 1,965 s alone, 2,900 s in the CI run on
b834592). The cpu-budget row of ``signoff/pending`` holds the figures.
