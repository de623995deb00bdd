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
134 ps in the model). A rerun that also recorded the T2D's outputs compared the codes that the logic takes with the
model's reading of the same intervals, taken between the CKREF_D and FB crossings at the PFD, through
the T2D transfer's thresholds. The stage counts disagree on 78 of 147 edges (88 when the sign of a
zero count is compared too), and the loop's readings are not
monotonic in the interval (FB first by 24.7 ps read one stage, by 42.6 ps two and by 84.1 ps one,
where the thresholds give 0, 1 and 2). No single offset of the intervals explains them (the best, +8 ps, matches 66 of 147), and the
disagreement does not follow the sign or the parity of the previous code. In the first 16 cycles after
the step the transistor codes are 8.4 LUT units less negative on average, so the integral path dips
less and the tail comes back sooner. CKREF reaches the T2D only for CAL, so the reference buffer's delay
between CKREF and CKREF_D, which the transfer bench does not have, cannot act on these readings.

Cause and state
---------------
Two causes stand. The figure spreads by about ±8% at one lock point, and the T2D in the loop does not
read as its transfer bench does, which biases the model by about 16% at tt. The second is not explained
yet. The row stays in ``signoff/pending``. A fix needs the T2D's reading in the loop's own conditions in
the model, and a settling figure that does not hang on the rounding of one tail.
