T2D sign snapshot closes on a released arbiter
==============================================

In the settling run at tt the T2D read the wrong sign in about half of the cycles in lock. In one cycle
FB led REF by 42 ps and the arbiter resolved for FB, but the PFD reset, ``edge_up`` and ``edge_dn``
fell, and the arbiter was released 100 ps before ``freeze`` rose, so the sign snapshot followed the
released arbiter and SIGN read REF first. The start ``first`` also fell before the freeze, so a reverse
edge could enter the first stages while they were still open. The loop came to rest 100 to 130 ps off
and never locked.

Cause
-----

``edge_up`` and ``edge_dn`` followed UP and DN, so the arbiter, ``first`` and ``both`` were held only as
long as the PFD kept its outputs high. The capture then relied on the PFD reset (UP and DN high together
for 400 ps at tt) being slower than the path from the second edge through ``both``, the stop latch and
the freeze drivers. It was not. The T2D bench showed the same race at tt once it measured it: the
arbiter was released 56 to 60 ps before the freeze rose in every measurement. Its codes and signs were
still right, because the sign snapshot only partly discharged in that time, so nothing failed. In the
settling run the release came 100 ps ahead of the freeze (676 and 776 ps after the later PFD output),
and the snapshot flipped. The extra 40 ps in the settling run has not been traced.

Fix
---

Each edge select is a kit ``a221o_4`` that holds its own output while the chain reset is off
(``edge = UP & pass | edge & en | cal_start``, and the mirror image for DN). The arbiter, ``first`` and
``both`` now stay put until the chain reset begins, which comes after the write pulse. The re-arm still
waits for the arbiter to be idle, and an edge whose PFD output is still high (a saturated measurement)
is not held by the latch but by the PFD itself, so it is released once the PFD resets, as before.

The bench now prints and checks, in every measurement, the time from the freeze to the arbiter's
release (at least 150 ps) and to the fall of the chain input ``n0``, and checks that the chain reset
does not end before ``n0`` has fallen.

With the fix the least release margin is 1532 ps at tt, 2155 ps at ss and 1175 ps at ff, and the
bench at tt passes.

Runs: the settling deck at tt with the T2D's internal nodes traced, and the T2D bench at tt before the
fix and at tt, ss and ff after it (schematic), run folders ``build/dev/t2d-race/base2`` and
``build/dev/t2d-race/final``.
