DCO pushing at ss and 800 MHz after the tail degeneration
=========================================================

What failed
-----------
With 4 um degeneration resistors in the ring's sinks, the DCO at ss moved 0.64% per 1% of supply at
800 MHz (band 11, code 632), above the 0.4 limit of the specification. The other targets (400 to
700 MHz) were between 0.29 and 0.38.

Cause
-----
The degeneration lifts the current node with the DAC current. At the 800 MHz code at ss the node sat
close to the limit of the DAC cascodes, whose gate follows the supply, so a 1% lower supply took
current out of the DAC.

Fix
---
The sink resistors are 2.5 um long. The pushing deck at ss, on the bands around 800 MHz, then gives
0.33% per 1% at 700 MHz and at 800 MHz. The shorter resistors leave less degeneration against the
mirror's flicker (see the note on the ring flicker).

Run
---
The DCO bench at ss, and the pushing deck of benches/dco.py at ss on bands 9 to 13, in development
runs.
