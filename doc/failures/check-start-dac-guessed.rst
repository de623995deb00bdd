Ten-cycle check with the DAC and ring only guessed at the start moves VPB at ss and ff
====================================================================================

What failed
-----------

In the CI run on commit bfe7b6e the loop bench failed at ss and ff on its own bias check: the check
had the DCO's VPB at 0.7626 V at 262.8 ns against 0.8320 V in the DCO alone at ss, and at 1.0108 V
at 262.5 ns against 1.0513 V at ff. tt passed (check CPU 794 s against 1,637 s on 58d0fcb).

Change that caused it
---------------------

The check holds every DCO node at the DCO-alone operating point with ``.ic``. Each held node costs
every load of the operating point a search of its matrix row, so with all 398 held the operating
point took 1,087, 922 and 613 s of the check's 1,637, 1,329 and 1,351 s at tt, ss and ff (CI run on
58d0fcb). bfe7b6e held only the bias's 80 nodes and the DCO's 7 ports, and offered the DAC's and the
ring's inner nodes as ``.nodeset``. On the tt deck, run alone, that operating point took 1 min 41 s
against 12 min 56 s, with every DCO node within 15 mV of the fully held point; with guesses alone
the bias came up with VREF at 0.85 V against 1.35 V. In CI the operating point took 121, 217 and
197 s at tt, ss and ff.

Cause
-----

At ss and ff the operating point with guessed DAC nodes needed true gmin stepping (dynamic gmin
stepping failed), and it left DAC cells in states away from the DCO-alone point. As those cells
settle they pull VPB, whose filter holds the error through the run: the failure that holding every
node was there to prevent. Only the tt deck had been compared before CI.

Fix
---

Reverted: every DCO node is held again, as on 58d0fcb, where the check passed at every corner. The
CPU of the operating point stays in the cpu-budget row. A cheaper start would have to be compared
node by node at every corner first.
