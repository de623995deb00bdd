Dither code taken a cycle late by the reference buffer
======================================================

The logic changed DIT on the falling reference edge, and the reference buffer retimed DIT on the same
falling edge of CKREF. The buffer's flip-flops therefore took the code of the cycle before, so the
transistor loop applied each position one reference edge later than the logic subtracted it, while the
logic bench, which applies DIT straight to the next edge, could not see it.

Cause
-----

Two registers on the same edge, one feeding the other, give one cycle of latency, not half a cycle.

Fix
---

The logic drives DIT from the register that changes on the rising edge, and the reference buffer takes
it when the falling reference edge has left its line, 4.5 ns before the rising edge it delays. The
dither bench changes DIT 0.4 ns after each rising edge and checks that every edge carries the code set
after the edge before it.

Run: reading of the logic and the reference buffer netlist; dither bench, development run at tt
(schematic).
