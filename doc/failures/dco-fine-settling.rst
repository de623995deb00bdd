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
I_B keeps biased. After the later changes to the ring's sinks, the DCO bench at tt gives 34.5 MHz at
600 MHz (band 5, code 316) and 22.2 MHz at 400 MHz (band 2, code 736). The settling has a fast part
and a slower tail of a few percent, and the fit takes the amplitude free. The 400 MHz point is still
under 30 MHz and is not fixed.

Run
---
``benches/dco_pole.sp`` through ``ring_noise.pole`` at tt, band 6, code 512, in development runs.
