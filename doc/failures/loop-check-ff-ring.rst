Ring in the ten-cycle check does not start at ff
================================================

Run: the loop bench of the CI run on commit 030dddb at ff (band 4, code 314).

The check stopped with ``fewer than 2 CKV edges between 132.567 and 172.536 ns``. The 10 nA
offset that starts the ring at tt (see the note on the ring start in the ten-cycle check) gave
one edge at time zero and none until 527 ns, 134 ns after RESTART fell, so CAL had no DCO period
to count.

Cause: not established. Either the ring's symmetric operating point is stable at ff at the reset
code or at band 4, which would be a start-up fault on silicon, or 10 nA is too small a seed at
ff. The DCO start-up bench was not run at ff.

Fix: none yet; lock_check_count and lock_check_correction stand in ``signoff/pending``.
