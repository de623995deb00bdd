Ten-cycle check ended before the divider was released
=====================================================

The first tt run of the ten-cycle check with the logic acting (33 reference edges, steps at edges 22
and 27) ended with ``loop failed: the logic had not released the divider two cycles before the
first step``. CAL was high from 132 to 172 ns and COUNT read 36 whole delays (bin 19, the bin that
the T2D showed while CAL was high), but RESTART stayed high to the end at 332 ns.

Cause: after CAL the logic divides the gains by the count, which takes about 19 reference cycles;
the settling run of the same logic released RESTART at 372 ns, 19 cycles after CAL fell. The check
had been timed for a release near edge 18.

Fix: the check runs 53 edges, with the late step at edge 42 and the early step at edge 47. The
release two cycles before the first step is still checked, so a slower logic fails by name.
