DCO range at ss lost to the tail degeneration
=============================================

What failed
-----------
With 8 um by 1 um sinks over 8 um resistors, the DCO at ss (1.71 V, 125 C) stopped rising near band 8
and reached only 647 MHz at band 15, against 880 MHz needed for the range with its 10% margin.

Cause
-----
The resistors are at their high corner at ss, so the diode's degeneration reached 0.56 V at the top
code and put the current node at 1.46 V, above the limit of the DAC cascodes (their gate at 0.66 V
plus a threshold). The stage tails also ran into triode, because the tail node sits one input-pair
gate voltage below the high output level.

Fix
---
The sinks are 12 um by 1 um (the diode 18 um by 1.5 um) over 4 um resistors, the cascode gate diode
is stronger (0.77 V at ss), and each stage output carries 4 um by 4 um of MIM instead of 4.5 um by
4.5 um. The short DCO bench at ss then gives 912 MHz at the top code, and the current node stays at
1.25 V or below. The lower degeneration costs flicker in the mirror (see the note on the ring
flicker).

Run
---
The DCO tuning deck at ss and ``benches/dco.py --short`` at ss, in development runs.
