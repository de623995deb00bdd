Settling run at tt does not lock: the T2D reads the wrong sign
==============================================================

Runs: the loop bench of the CI run on commit 030dddb at tt, a development run of the same settling
deck with the T2D's internal nodes saved, and the loop bench at tt in development mode on commit
b44598a with the edge-hold change of dc3f85a (schematic, band 5, code 406).

On 030dddb the error came to rest 90 to 115 ps early, LOCK never rose, and after the 0.6 ns step it
stayed 170 to 350 ps early, so the bench stopped with ``loop failed: never settles within 1.5e-10
of 0``. The fine code jumped by 13 codes between samples while the error kept one sign.

Cause: in lock the T2D read the wrong sign in about half of the cycles. With FB 42 ps before REF,
the arbiter resolved for FB, but the PFD's reset pulled UP and DN low, the edge selects followed,
and the arbiter was released 100 ps before the freeze closed the sign snapshot, so SIGN read REF
first. The start of the chain fell back before the freeze too, so the first stages could be
cleared while still open. The capture relied on the PFD's reset being slower than the T2D's own
stop path, which it was not once the PFD lost its delay cell; the T2D bench had the same race by
56 to 60 ps but its snapshot held, so nothing failed there (see the T2D note on the arbiter
release). The earlier circuits of fa816c2 also drifted to 130 ps early before their step.

Fix: each edge select of the T2D holds its own output until the chain reset begins, so the arbiter,
the start and the stop stay put through the capture whatever the PFD does (commit dc3f85a). The
T2D bench now checks that margin in every measurement. With it the settling run at tt locked
within about 20 ps before the step, LOCK rose at 1,262 ns, and the step settled in 136 ns with
23.9% overshoot, against 133.0 ns and 23.8% from the model at the same corner. That run was 215
cycles long, and the largest error over its last 32 cycles was 143 ps, still in the overshoot's
tail, so the run is back to 235 cycles.
