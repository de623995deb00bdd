Ring in the ten-cycle check does not start at ff
================================================

Run: the loop bench of the CI run on commit 030dddb at ff (band 4, code 314).

The check stopped with ``fewer than 2 CKV edges between 132.567 and 172.536 ns``. The 10 nA
offset that starts the ring at tt (see the note on the ring start in the ten-cycle check) gave
one edge at time zero and none until 527 ns, 134 ns after RESTART fell, so CAL had no DCO period
to count.

Cause: the seed, not the ring. In a development run of the DCO deck at ff, band 4, code 313,
a 4 mV differential step at the operating point grew to the full 235 mV swing within a nanosecond,
so the symmetric point is unstable there as at tt. A fixed offset current only moves that point,
so the ring leaves it only when something disturbs it asymmetrically; at tt the change from the
reset code to the preset code presumably did, at ff it did not.

Fix: none yet; lock_check_count and lock_check_correction stand in ``signoff/pending``. The next
step is a short current pulse into the same node after the preset code has reached the DAC, in
place of the fixed 10 nA.
