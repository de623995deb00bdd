Ten-cycle check at ss counts one reference edge too many
========================================================

What failed
-----------
The first development run of the loop bench at ss that reached the ten-cycle check stopped with
"the check shows 54 REF edges at the PFD, 53 expected". Its settling run had locked (139.5 ps over
the last 32 cycles, LOCK at 1,232 ns), with the T2D's REF-first fit standing in for the empty FB-first
fit in that development copy only.

Cause
-----
The whole top's operating point at ss puts the reference buffer's Schmitt input stage near its trip
point, with CKREF at 0.80 V and CKREF_D at 0.848 V against a mid-rail of 0.855 V. In the first
1.3 ps of the transient CKREF_D rose through mid-rail before the input, held low by the source, drove
it to ground by 0.15 ns. The bench counted that crossing as a reference edge. The first edge of the
source comes at 2 ns.

Fix
---
The check counts reference edges from half the reference delay (1 ns) on. The same check at ss, with
every DCO node started from the DCO alone, then gave CKV at 606.8 MHz, COUNT 41 (bin 20, the bin
that the T2D transfer gives for the period), a correction of each sign and 5.60 mW of analog power,
in 847 s of CPU.

In the same run VNB rose by 22.5 mV from its static value by the first step while VPB and VREF
stayed within 3 mV, because the sink bias follows the running ring. The check therefore judges VPB
and VREF again at the reference edge before the first step, and VNB at the start only.

Run
---
Development runs of the loop bench and of the check alone at ss (schematic), run folders
``build/dev/loop/ss`` and ``build/dev/check_only/ss`` of their source copies.
