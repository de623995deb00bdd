Divide-by-M restart bench applied the wrong CKV offsets
=======================================================

What failed
-----------

The first run of the restart sweep stopped in ``restart_bounds`` because the errors of one value of
M did not split into two groups a CKV period apart. At M = 7 and 8 every case gave the same first FB
edge, although the CKV offsets asked for ranged over 256 ps.

Cause
-----

ngspice reads each item of a ``compose ... values`` list as an expression, so ``2p -16p`` is read as
one item, 2 ps less 16 ps. Every negative offset was folded into the item before it, and the list
that the cases indexed was not the one written.

Fix
---

Each offset is written in parentheses, in the deck and by ``benches/dividers.py``. A unit test checks
that a missing setting line in the deck fails the run rather than leaving the default in place.
