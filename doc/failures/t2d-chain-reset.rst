T2D loses the stop after a long interval at the slow corner
===========================================================

At ss an interval of -49 ps read -22 when it followed an interval of 10 ns, and an interval of 8.6 ns
read 27 instead of 30. The other corners passed the same sweep.

Cause
-----

Each stage node was reset by a 0.42 um device, whatever its load. The last stages carry up to 30 um2
of gate load, so at ss their reset took several nanoseconds, longer than the time left before the next
reference edge. The chain was released with stage 31 still low, so the chain end asserted the stop as
soon as the next measurement began, and the snapshot caught a chain that was still half reset.

Fix
---

The reset devices of stages 9 to 31 grow with the stage load (0.84 um times 1.14 to the power k - 8 for
the PMOS of odd stages, half of it for the NMOS of even stages), and the reset phases are driven by
``inv_8`` and ``buf_8`` through a ``buf_4``. The chain now clears well within the time the PFD needs to
reset, and the bench checks that every code is written before the next reference edge and still
held 300 ps after it.

Run: the T2D transfer bench at ss (slots 14 to 16, schematic), and a development run of it after the
fix.
