T2D output register could not be written
========================================

The first lean output register held its node with an always-on weak inverter (0.42/2 um, then 0.42/4 um)
and was written by a clocked inverter of minimum devices. In the capture pulse the node rose only to
0.89 V and fell back, so the outputs kept their power-up values.

Cause
-----

A long-channel keeper still carries about 20 uA, close to what two minimum PMOS in series give at half
supply, and the capture pulse was too short for the ratioed write to cross the inverter threshold.

Fix
---

The keeper is clocked by the capture pulse (off while writing), so the write never fights it and the
loop regenerates a marginal value once the pulse ends. The capture drivers were raised to ``buf_8`` and
``clkinv_4`` so the pulse reaches the rails on all 32 registers.

Run: a development run of the T2D bench (schematic, tt).
