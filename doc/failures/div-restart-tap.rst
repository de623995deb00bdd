Divide-by-M first FB edge at the early limit
============================================

What failed
-----------

With RESTART passed through two static flip-flops, a first cut took FB from the sixth stage, retimed
on the falling CKV edge, to put the first FB edge half a period earlier than a tap on a stage output.
The restart sweep of ``benches/dividers.py`` (``--part divm``, tt, schematic) gave a first FB edge
between 1434 ps early and 5 ps early at M = 7, and between 1172 ps early and 77 ps late at M = 8. The
range is inside one CKV period, but its early end sits within 85 ps of the limit at M = 8 and moves
with the corner.

Cause
-----

The late end of the range is set by fixed delays: the REF buffer and the logic's flip-flop to
RESTART, the setup of the first synchronizer flip-flop, and the path from the last TSPC stage to FB.
These add up to about 710 ps at tt. The falling-edge tap subtracts half a CKV period from that, so the
whole range moved early by half a period more than wanted.

Fix
---

FB is taken from the seventh stage through one inverter, so it is retimed by the rising CKV edge. The
late end is then the fixed delay less the shorter output path, about 500 ps at tt for every M, and the
early end is one CKV period before it. At M = 8 that leaves about 500 ps to the early limit and
750 ps to the late one.
