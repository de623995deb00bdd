DCO tail sinks with a multiplier on the kit resistor
====================================================

What failed
-----------
The first degenerated sink took a multiplier for the transistor and the resistor together. The main
tails then carried the diode's current instead of twice it, and the DCO ran at 261 MHz at tt, band 6,
code 512.

Cause
-----
The kit's poly resistor subcircuit takes ``mult`` as a parameter but does not put copies in parallel,
and a multiplier on the nested instance did not reach it either. Every sink had the resistance of one
unit, which set its current.

Fix
---
Each tail, latch tail and diode is built from explicit unit sinks (four, two and two), with no
multiplier.

Run
---
Operating point of the DCO at tt, band 6, code 512 (resistor voltages 0.29 V in the diode and the
tails at equal current), in a development run.
