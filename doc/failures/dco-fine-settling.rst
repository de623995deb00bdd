DCO fine-code settling slower than the current-node pole
========================================================

What failed
-----------
A step of 128 fine codes at tt, band 6, code 512 settled with a time constant of 14 ns (11 MHz),
against the 30 MHz that the loop budget assumes.

Cause
-----
An off fine cell dumped its current to ground, so its cascode drain sat near the PMOS threshold and had
to charge by about 0.6 V when the cell turned on. A thermometer cell carries only 32 fine units
(about 0.26 uA), so that slew took several nanoseconds.

Fix
---
The fine cells dump into a node held near the current node's level by a diode-connected NMOS that a
band cell's current keeps biased. With the DAC and the diode later at four times the current (see the
note on the phase noise), and the pole fitted on the edge count, the DCO bench gives 65.5 MHz at 600
MHz (band 5, code 119) and 56.7 MHz at 400 MHz (band 2, code 640) at tt, and 49.2 MHz and 55.2 MHz at
ff. At ss the step overshoots by about a quarter, which the first-order fit reads as 94.7 MHz and 133
MHz.

Run
---
``benches/dco_pole.sp`` through ``ring_noise.pole`` at tt, band 6, code 512, and the DCO bench at tt,
ss and ff, in development runs.
