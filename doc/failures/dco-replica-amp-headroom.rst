DCO replica amplifier without headroom
======================================

What failed
-----------
The first ring held no swing. The load bias settled at 0.35 V, the replica output sat 0.25 V above the
swing reference, and the ring did not oscillate at any DAC current from 20 to 320 uA.

Cause
-----
The load amplifier used a regular-threshold PMOS mirror. With a threshold near 0.95 V its diode sat at
0.33 V, below the common source of the NMOS input pair (inputs near 1.35 V), so the input device on the
diode side ran in triode and the loop had almost no gain. The regular PMOS loads also needed a gate
below the amplifier's output range to carry the top current.

Fix
---
The mirror and the loads are ``pfet_01v8_lvt``, and the input pair is wider (8 um, 0.5 um). The
amplifier output now spans about 0.55 to 1.45 V and the replica low level meets the reference within
a few millivolts.

Run
---
A ring operating-point deck at tt, before and after the change, in a development run.
