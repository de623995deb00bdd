T2D skips codes once the stages are fast
========================================

With the faster chain (d0 29 ps at tt) the freeze phases kept their old drivers, and the linear bins
skipped even codes (1, 3, 5 and 7 only at tt, and 3, 5, 7 at ss).

Cause
-----

A stage that switches while ``freeze`` is still rising charges its snapshot through the half-open
clocked PMOS. Odd stages, which fall and are taken through the PMOS side, were then read as passed
up to one stage early, because the freeze edge took several of the new, shorter stage delays. Halving
the snapshot PMOS to lighten the chain made the skip worse.

Fix
---

The snapshot PMOS is back at 0.84 um, and both freeze phases are driven by 10/5 um inverters from
2/1 um first stages. The start path uses the same sizes, so the offset between start and stop still
tracks the corner, and a 3 um2 trim load on ``start4`` moves the first threshold back up by about two
stages. At tt every code from 3 to 9 then appears in turn. At ss single codes are still skipped in the
linear bins (6 on the UP side, 2 and 6 on the DN side), so the freeze edge is still slow there.

Run: development runs of the T2D bench at tt (skipped codes) and at tt and ss after the fix
(schematic).
