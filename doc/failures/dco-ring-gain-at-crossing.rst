DCO ring stops at high current
==============================

What failed
-----------
With the swing held by the replica, the ring oscillated up to about 120 uA per tail and stopped above
it. At 240 and 360 uA every output sat at the same level, and where it did run the swing reached only
half of V_SW.

Cause
-----
The replica fixes the large-signal resistance of the triode load, V_SW / I. At the crossing each load
carries I/2 at a small drop, where a triode PMOS with an overdrive close to V_SW has about 0.4 of that
resistance. The small-signal stage gain fell below 2, the minimum for a three-stage ring.

Fix
---
Each stage has a cross-coupled NMOS pair on half the tail current, which adds negative conductance at
the crossing and is copied in the replica so that the held swing stays exact. The loads are also
linearised by a 1 kohm series and a 15 kohm parallel diffusion resistor, and each output carries
40 fF of MIM, so that fixed capacitance sets the delay. The ring now runs from 13 to 132 uA of DAC
current.

Run
---
Ring transients at tt with an ideal current and their variants, in development runs.
