Divide ratio lost in the logic's reset
======================================

What failed
-----------

The settling run at M = 4 and M = 8 (tt, loop bench on the landed commit with M changed) crossed zero
28 cycles after the step at M = 4 and 14 at M = 8, where the normalization should hold the loop's
speed over M, and its lock error at M = 4 was 189.8 ps. The ten-cycle check at M = 4 stopped because
the REF edge at 412.5 ns had no FB edge within 5 ns.

The check at M = 4 on the new bench (development run of the loop bench at tt, ``--m 4``, band 2, code
634, schematic) stopped the same way, at the REF edge at 262.5 ns. Its DCO ran at 403 MHz at the
preset code, as the DCO bench gives, but FB came every 14.9 ns, six CKV periods, from the release on.

Cause
-----

The divide-by-M ran at 6, the reset value of M, because the DIV write never reached the register.
``rodac_reset`` holds the logic in reset through the two reference edges after RST_N rises. Both decks
raised RST_N 1.5 cycles in (17 ns), so the registers were held through edges 2 and 3, and DIV was the
first write, sampled on edge 3 (the settling deck's own register program of the landed commit wrote
it on edge 4 and raised RST_N on edge 2.5, with the same result). BAND and the later writes landed,
so the run went on at the preset code. At M = 6 the reset value is the right one and nothing showed.

In the settling run the behavioural divider is set to M by the bench, so it divided correctly, but the
logic normalized its gains with M = 6: kp = KN·x/(α·M·count) came out 4/6 of its value at M = 4 and
8/6 of it at M = 8, a factor of 2 between them. The model at the M = 4 lock point (band 2 row of the
tt DCO table, T2D at d0 = 31.1 ps) gives the same picture: with the gains of M = 4 the error crosses
zero 19 cycles after the step and settles within 10% in 695 ns, with the gains of M = 6 it crosses
after 27 cycles and settles in 943 ns. In the check the transistor divider itself ran at 6, so FB
drifted 4.9 ns a cycle against REF and the loop slipped.

Fix
---

``benches/loop_writes.sp``, the register program of both decks, raises RST_N half a cycle in, so the
reset synchronizer lets the registers go by edge 3, where the first write lands. A unit test holds the
first write to the third edge after RST_N or later. The check now stops by name when the mean FB
period is not M mean CKV periods before the first step, and the settling run when the logic's divider
lines at its end do not carry M.

What was run and what was not
-----------------------------

The settling run at M = 4 on the new plain deck, still with the DIV write lost (development run at tt,
commit b9a86e9), crossed zero 27 cycles after the step and settled within 10% in 858 ns against 695 ns
from the model with the gains of M = 4, and its LOCK rose only 0.6 cycles after the step. The check at
M = 4 with the fix (commit 3c045c0) divided by 4 and passed its count and correction figures; its
figures are in the loop document. The settling run at M = 4 with the fix and the runs at M = 8 were not
made (``make loop-m`` runs both).
