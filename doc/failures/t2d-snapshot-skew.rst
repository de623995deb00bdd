T2D skips codes because the two snapshot phases close apart
===========================================================

Each stage snapshot is a clocked inverter closed by two global phases: ``freeze`` turns off its PMOS side
and ``freeze_b`` its NMOS side. Odd stages (falling nodes) are taken through the PMOS side and even stages
(rising nodes) through the NMOS side. With the phases matched at half supply, a 90 ps interval gave code
1 and a 135 ps interval code 3 at tt, so code 2 was skipped.

Cause
-----

The PMOS side opens only when ``freeze`` passes VDD - |Vtp| and the NMOS side when ``freeze_b`` falls below
Vtn, so on edges of about 100 ps the PMOS side closed about 50 ps after the NMOS side. Odd stages were
then sampled later than even stages.

Fix
---

A 0.5 um2 gate load on the pass-gate node ``fb`` holds ``freeze_b`` back. With it the tt sweep is
monotonic in both signs. A load of 1.5 um2 overcompensated (code 2 from 0 to 150 ps).

Run: a development run of the T2D bench (schematic, tt), then the T2D transfer bench at tt.
