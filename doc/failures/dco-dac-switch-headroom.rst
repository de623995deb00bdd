DCO DAC compression behind a degenerated diode
==============================================

What failed
-----------
With a long, degenerated ring diode the current node rose to 1.1 to 1.24 V at tt, band 6. The NMOS
steering switches of the DAC left too little overdrive at that level, the band cascodes went into
triode, and the DCO ran at 270 MHz instead of 600 MHz.

Cause
-----
An NMOS switch with its gate at the supply passes no more than the supply less its threshold, and its
source sits at the current node, so body effect raises that threshold to about 0.6 V.

Fix
---
The switch to the ring is a low-threshold PMOS driven from an inverter in each cell, so the current
node can rise to the cascode's own limit (its gate plus a threshold). The DAC is written as one
parameterized cell.

Run
---
Ring transients and operating points at tt, band 6, code 512, in development runs.
