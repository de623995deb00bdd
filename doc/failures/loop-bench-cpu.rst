CPU of the loop bench
=====================

What failed
-----------

The loop bench took 60 to 75 CPU-minutes a corner against a budget of 25. After the cuts below it
takes about 47 CPU-minutes at tt, still over the budget.

Profile
-------

Each deck stops after the operating point and again at a set time (``stop when time > T``, then
``delete all`` and ``resume``, with ``rusage everything`` at each stop), so its log gives the time
of each phase. The run is the loop bench at tt (``signoff sim signoff/rodac.toml loop --corner tt``,
schematic) on commit eb7fff9 with the settling run and the check side by side.

.. list-table::
   :header-rows: 1

   * - Run, phase
     - Seconds
   * - check: netlist parsing and expansion
     - 34
   * - check: operating point of the whole top (dynamic gmin stepping, 1,305 iterations)
     - 278
   * - check: 0 to 200 ns, register writes, CAL and the release
     - 261
   * - check: 200 to 382 ns, the two steps
     - 267
   * - check, whole (CPU of its process)
     - 827
   * - settling run: parsing, expansion and operating point
     - 12
   * - settling run: 0 to 400 ns, to the release (40 cycles)
     - 171
   * - settling run: 400 ns to the end (244 cycles with the loop closed)
     - 1,447
   * - settling run, whole (CPU of its process)
     - 1,607

Cuts
----

- The check starts in the preset locked state: the gains come from GAIN instead of a division of 17
  cycles, so the divider is released near edge 21 instead of 36, and the run has 38 edges instead of 53.
  It took 827 s against 1,499 s for the first check at tt.
- The settling run and the check run side by side as two ngspice processes, each CPU taken from its
  own process.
- The settling run is sized from the model's settling time at the corner (the step at edge 150, then
  1.5 times the model's settling and 34 cycles) instead of a fixed length.

What was tried and not kept
---------------------------

The check started with ``uic`` from the DCO-alone point of every DCO node and zero elsewhere stopped
at 1.04 ps with a time step too small (development run at tt with the signoff header and cell netlist),
so the whole top's operating point stays, with the DCO nodes set by ``.ic``.

What remains
------------

The budget is not met. The settling run holds most of it: at 5.9 s of CPU a cycle with the loop
closed, the 110 cycles from the release to the step (LOCK needs 64 samples in its window and must
rise 16 cycles before the step) cost about 650 s, and the 134 cycles after the step (settling within
10% of the step, which the integral tail makes about 520 ns at tt, and 32 cycles) about 790 s. The
check's operating point is a third of the check. Neither is a solver tolerance.
