Settling time at tt against the model after the bias hold
=========================================================

What failed
-----------
The CI run on commit 30ceb1d missed model_settling at tt. The settling run settled in 501.1 ns against
the model's 619.3 ns (23.6%, limit 20%), where commit 7b29780 had given 581.6 against 627.2 ns. At ss
the run settled in 749.3 ns (651.0 before) against 723.9 ns, 3.4%, and at ff in 671.2 ns against
597.9 ns, 10.9%. lock_error at tt went from 8.1 to 18.9 ps.

The two settling decks
----------------------
Development runs of the loop bench at tt on 7b29780 and on c1065c0 (the circuits of 30ceb1d, schematic)
gave again 581.6 and 501.1 ns, to the printed digit. Their settling decks hold the same lock code (band 5,
code 114), the same divider figures and T2D thresholds, a DCO row equal within 2·10⁻⁶ and a pole equal
within 10⁻⁴. They differ in length, 279 and 277 cycles, because the model's settling sizes the run. The
bias hold did not move the settling run's inputs.

Spread at one lock point
------------------------
The deck of c1065c0 was run again with its DCO row scaled by 1 + k·2·10⁻⁶ (k = 1 to 3), which is below
the resolution of the row, and gave 578.7, 501.9 and 545.6 ns. A plain rerun gave 501.1 ns, so the runs
themselves are repeatable. The model at the same lock point gives 618.3 to 641.3 ns for k = 0 to 8, and
639.0 and 647.2 ns with the row scaled by 1 ∓ 5·10⁻⁴.

The band is crossed on the tail after the overshoot, where the error falls by about 3 ps a cycle. One
fine code moves the phase by 1.8 ps a cycle at this lock code (0.107 MHz a code at 600 MHz), and the code
toggles one to three codes about its lock value there. The crossing time is therefore set by the rounding
of the fine code over a few cycles, and it moves by up to 80 ns for inputs below their resolution.

Difference between model and transistors
----------------------------------------
Over the five transistor runs the settling averages 542 ns, against about 630 ns from the model. The
transistor tail returns sooner after the same overshoot (92 to 102 ps at cycle 40 after the step, against
134 ps in the model). A rerun that also recorded the T2D's outputs compared the codes that the logic
takes with the model's reading of the same intervals, taken between the CKREF_D and FB crossings at the
PFD, through the T2D transfer's thresholds: they disagreed on 78 of 147 edges, not monotonically in the
interval, and in the first 16 cycles after the step the transistor codes were 8.4 LUT units less
negative on average, so the integral path dipped less and the tail came back sooner.

Cause: the settling run's truncation tolerance
----------------------------------------------
The settling deck ran at ``xtrtol`` = 7, where the T2D bench runs at ``trtol`` = 0.5 (failure note on
the T2D bench's solver tolerance). The same 147 intervals of the loop, one every 10 ns, were applied to
the PFD and the T2D alone through kit buffers, with the top's loads on UP, DN and the T2D's outputs, at
tt, under each solver setting (development decks, ``build/dev/rq``):

.. list-table::
   :header-rows: 1

   * - solver
     - codes equal to the transfer's thresholds
     - codes equal to those at trtol 0.5
     - CPU (s)
   * - trap, trtol 7, bypass (the settling deck)
     - 90 of 147
     - 94
     - 817
   * - trap, trtol 7, no bypass
     - 90
     - 94 (144 equal to bypass)
     - 1,296
   * - gear, trtol 7, bypass
     - 118
     - 122
     - 957
   * - trap, trtol 2, bypass
     - 133
     - 141
     - 1,161
   * - trap, trtol 1, bypass
     - 131
     - 143
     - 1,576
   * - trap, trtol 0.5
     - 133
     - 147
     - 2,514

The first edge of each run is a start-up artefact and counts as a miss in every row. At trtol 7 the
T2D's start and stop paths, each about 0.9 ns of gates, are integrated loosely enough that 53 of the
147 codes differ from those at 0.5, by a stage or two, so the loop read its own phase wrongly on more
than a third of its edges. Device bypass plays no part.

The settling deck of c1065c0 at tt, run whole at ``xtrtol`` = 1 with nothing else changed, settled in
649.7 ns against the model's 619.3 ns (4.7%) with an overshoot of 26.0% against the model's 24.9%;
its tail peaked at 141 ps 35 cycles after the step. It took 5,302 s of CPU against 1,963 s at
``xtrtol`` = 7. At ``xtrtol`` = 2 it settled in 687.1 ns (9.9%) with an overshoot of 25.6%, in 4,014 s
on a machine loaded by CI. Without bypass at ``xtrtol`` = 7 it settled in 522.5 ns (3,624 s).
Run folders ``build/dev/v1``, ``v3`` and ``v5`` (development runs, schematic).

Fix and state
-------------
The settling deck runs at ``xtrtol`` = 2, whose T2D codes match those at 0.5 on 141 of the 147
intervals, at about 1.4 times the T2D's CPU of ``xtrtol`` = 7, where 1 would take 1.9 times and does
not fit CI's time. The spread of about ±8% from the fine code's rounding on the tail was measured at
``xtrtol`` = 7 and was not run again at 2.
The ten-cycle check still runs at ``xtrtol`` = 7; its count and sign verdicts were not run again at a
tighter tolerance.

In the CI run on commit 72a245a, with the settling deck at ``xtrtol`` = 2, model_settling held at tt,
ss and ff (9.9, 7.2 and 1.5%), and the settling run took 1.3 to 1.5 times its CPU at 7; the run's
figures are in ``doc/loop.rst``.
