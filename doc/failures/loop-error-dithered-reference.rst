Loop bench error taken against the dithered reference edge
==========================================================

In the CI run on commit 5e9cd20 the settling run at tt gave lock_error_ps 147.1, settle_ns 1,226.6 and
overshoot_pct 36.3 against the model's 613.4 ns and 25.1%, and at ss 205.3 ps, 1,427 ns and 46.9%. The
bench then stopped at its end at every corner, because the error never stayed settled for the 32
cycles that the lock figures need (4 cycles at tt, 1 at ss), so no loop row was taken. The logic power
step stopped the bench first (see below).

Cause
-----

The bench takes the phase error as FB minus CKREF_D, the reference edge at the PFD, and CKREF_D carries
the dither delay DIT·5·d0/8. The eight positions span 4.4 d0 (135 ps at tt), so the measured error
carries the dither pattern, which the logic takes back out of its samples and the model leaves out of
its error. With the four steps of d0/4 before, the pattern was 0.75 d0 and hid inside the 150 ps
tolerance. Read again with the DIT of each edge from the run's own trace and the nominal positions
added back, the same tt waveform gives a mean of −1.3 ps over the last 32 cycles, at most 14.8 ps
from it, a settling time of 536 ns and an overshoot of 21.6% (14.4% and 16.2% from the model, as the bench reckons them); that
reading was made outside the bench and is not a figure of the run.

Fix
---

The bench now takes the error against the reference edge without its dither: each CKREF edge plus the
median delay from CKREF to CKREF_D of the edges that carried DIT 0, both measured in the run. The DIT of
each edge is read from the logic's trace a quarter period before it, as the buffer retimes the code on
the falling edge before. The settling deck writes CKREF beside CKREF_D, the check traces the DIT lines,
and the bench prints the delay of each code over DIT 0 (settling_dither0_ps to settling_dither7_ps), so
the positions that the run's error leaves out are on record. The ten-cycle check and the whole-loop run
take their errors the same way.

Logic power step
----------------

The logic power estimate (``flow/logic_power.py``) closes the synthesized logic around a behavioural
loop that has no dither delay, so with the eight-position dither the logic's correction threw the
samples out of the lock window and LOCK was low on 8 reference edges of the window; the loop bench
stopped there at every corner. The testbench now writes CTRL with the dither off, and the estimate
then gives 3.63 mW at the typical Liberty corner (run by hand on commit 5e9cd20 with that change); its
activity leaves out the dither sequence's own few flip-flops.
