Dither load still settling at the next reference edge
=====================================================

With the code retimed on the falling reference edge, a code that followed a change of the MSB came out
0.18 ps faster than the same code held from the cycle before (2.4% of d0/4 at tt), while a change just
after the rising edge had left 0.2%.

Cause
-----

The bypass on each control was charged by a kit ``inv_1`` (LSB) or ``inv_2`` (MSB). With several
hundred fF of bypass the control settled with a time constant near 2 ns, which leaves about 12 mV after
the 5 ns from the falling to the rising edge.

Fix
---

The controls are driven by ``inv_4`` (LSB) and ``inv_8`` (MSB), which keeps the two drives in the ratio
of their loads. Every code now gives the same delay within 0.01 ps whatever code came before.

Run: dither bench, development run at tt (schematic).
