T2D bench reads the first threshold with up to 5 ps of solver error
=====================================================================

Two intervals of 30 ps, REF first and FB first, were run alone at tt with the deck's truncation
tolerance (``trtol``) at 2, 1, 0.5 and 0.25. The delay from the first edge at the PFD pins to stage 1,
less the delay from the second edge to the freeze, sets the first threshold. It moved as follows.

.. list-table::
   :header-rows: 1

   * - trtol
     - REF first (ps)
     - FB first (ps)
     - Newton iterations
   * - 2
     - -48.3
     - -55.2
     - 4,093
   * - 1
     - -53.2
     - -47.7
     - 4,932
   * - 0.5
     - -48.1
     - -49.0
     - 6,229
   * - 0.25
     - -48.8
     - -47.9
     - 7,786

Cause
-----

The start path and the stop-to-freeze path are each about 0.9 ns of gates, and the trapezoidal step
control at ``trtol`` = 1 lets either path run up to 0.6% long, so one measurement could move by 5 ps
while the first bin is 31 ps wide at tt and the t1 check allows 15% of d0 (4.7 ps, 3.5 ps at ff). Such
errors differ from slot to slot, so they can also leave the fit interval empty. The gear method at
``trtol`` = 1 was 2 ps off and took more iterations than trap at 0.5. Bypass and looser ``abstol`` and
``vntol`` changed neither the figures nor the iteration count.

Fix
---

The deck runs trap at ``trtol`` = 0.5, which stays within 1.1 ps of 0.25 in this case and costs about
26% more iterations than ``trtol`` = 1. It also selects KLU, which in the same case cut the factor and
solve time from 7.7 to 3.2 s with the codes unchanged.

The deck also printed every time with six digits, so times late in a run (past 100 ns) came out to the
nearest picosecond. Each slot now prints its times from its own REF edge, which it prints once.

Bounds of the fit that cross by less than 1 ps, the deck's own timing error, are taken as one offset.
At ff the REF-first bounds crossed by 0.6 ps (codes 2 at 37.3 ps and 3 at 86.3 ps), so the bench
reported an empty fit where the first threshold is 12.2 ps (0.50 d0).

Run: development decks of the two slots at tt (schematic), run folders ``build/dev/t2d-cpu/conv*``.
