Dithered detector gain follows the FB-first first threshold
===========================================================

The plan takes the four dither steps of d0/4 to make the detector's average gain one in lock,
with t1 dropping out once it exceeds 3·d0/4. The model's closed-form staircase
(``model/detector.py``) does not bear this out. The dither delays the reference edge, so every
sample is pushed toward the FB-first side, and the sample that carries DIT = 3 crosses the
FB-first threshold at 3·d0/4 − t1 from the lock point. The four-step staircase is even only when
the FB-first t1 equals d0. The REF-first t1 hardly matters.

At d0 = 40 ps the model gives these gains (``tests/test_model.py`` holds the closed form):

.. list-table::
   :header-rows: 1

   * - FB-first t1 / d0
     - σ = 4 ps
     - σ = 7 ps
     - σ = 11 ps
   * - 0.85
     - 1.46
     - 1.26
     - 1.15
   * - 1.00
     - 1.08
     - 0.97
     - 0.96
   * - 1.15
     - 1.04
     - 0.79
     - 0.79

A time-domain check of the model loop (200 seeds, 20 ps step, 7 ps of jitter) fitted gains of
1.01, 0.85 and 0.71 for the three rows. The allowance of 15% on t1 alone therefore spans −26% to
+33% of bandwidth.

Fix: the bandwidth row is computed from each corner's own simulated thresholds both ways, so the
row shows the effect rather than assuming it away. Closing it needs the FB-first t1 trimmed to d0
within a few percent, which is the T2D's next change.
