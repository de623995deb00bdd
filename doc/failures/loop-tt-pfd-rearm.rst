Settling run at tt no longer locks after the PFD and T2D changes
===============================================================

Runs: the loop bench of the CI run on commit 030dddb at tt, against a development run of the same
settling deck at tt on the PFD and T2D of commit fa816c2 (same lock point, band 5 and code 406).

On fa816c2's circuits the settling run locked: largest error over the last 32 cycles 121 ps,
LOCK at 1,262 ns, settling 133 ns and overshoot 23% after the 0.6 ns step. On 030dddb, which
shortens the PFD's reset (no delay cell, UP and DN overlap 400 ps at tt) and re-arms the T2D on
its arbiter, the error came to rest 90 to 115 ps early, LOCK never rose, and after the step it
stayed 170 to 350 ps early, so the bench stopped with ``loop failed: never settles within
1.5e-10 of 0``. At ff the same circuits locked (98.9 ps, LOCK at 1,252 ns).

Cause: not established. The two circuit changes are the only difference between the two tt runs
apart from the pole (41.1 against 42.5 MHz). Neither change had moved a figure of the T2D bench.

Fix: none yet. The two changes were reverted once, but the loop bench on the reverted circuits,
run through ``signoff sim`` at tt, then stopped in its T2D transfer (``slot 1 (saturated_ref,
9000 ps): lost the UP edge``), while the same transfer in the T2D bench's development mode passed.
That difference is not understood either, so the circuits that CI ran stay in place and lock_tt
stands in ``signoff/pending``.
