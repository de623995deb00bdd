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
The fine cells dump into a node held near the current node's level by a diode-connected NMOS that one
I_B keeps biased. The same step then gave 17 MHz (fixed-amplitude fit). This is still under 30 MHz and
is not fixed.

Run
---
``benches/dco_pole.sp`` through ``ring_noise.pole`` at tt, band 6, code 512, in development runs.
