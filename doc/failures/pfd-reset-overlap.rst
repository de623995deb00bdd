PFD outputs overlap far longer than the dead zone needs
=======================================================

With the reset delayed by ``clkdlybuf4s25_1``, UP and DN were high together for 586 ps at tt, 447 ps at
ff and about 790 ps at ss, where 250 ps at every corner is enough to keep small errors out of a dead
zone. The long overlap delays the PFD clear and so the re-arm of the T2D. In the recovery case of the
T2D bench (a REF edge 1.4 ns after the FB edge of a saturated measurement) the chain was still held in
reset when the next stop came, and at tt the case read 9 where the staircase gives 3.

Cause
-----

The delay cell adds little on its own (a ``buf_1`` in its place still gave 526 ps at tt in a deck of the
PFD alone). Most of the overlap is the flip-flops' own reset time and the two-stage ``o21ba``, so the
delay cell was not needed to stay above 250 ps.

Fix
---

The delay cell is removed and both inputs of the ``o21ba`` take the ``nand2`` output. In the T2D bench
the overlap is now 400 ps at tt and 555 ps at ss. A single ``a21oi`` gate was also tried in the PFD deck
and gave only about 200 ps at ff, below the bound.

Run: a development deck of the PFD alone at tt, ss and ff, and the T2D bench at each corner (schematic),
run folders below ``build/dev/t2d-fix``.
