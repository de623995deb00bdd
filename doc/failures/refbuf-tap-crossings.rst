Dither line step drifting against d0 over corners
=================================================

Each position's error is the common error of its steps, so the last position, seven steps out, meets
±0.02·d0 only if the mean step stays within 0.46% of 5·d0/8.

With the feed-forward alone setting the step (tri-state tap legs of 1.26 and 1 µm, skip inverters of
2.9 µm NMOS), the step was 0.6276·d0 at tt and 0.6354·d0 at ff, 1.2% apart, so the last position
missed by +0.073·d0 at ff once tt was met. Weaker feed-forward drifted less (0.76% at 2 µm) but left
the step long, and stronger cross-coupling, larger skip devices, the T2D's own snapshot and load
devices on each node, fixed wire capacitance and a footer all drifted the same way or more.

Cause
-----

The feed-forward's share of the step grows less at ff (1.89 V, −40 °C) than the main stage's, so the
step lengthens against d0 there. A plain line of the same devices drifts by less than 0.1%.

Fix
---

Loads of junction capacitance move the other way: they lengthen the step at ss and shorten it at ff
against gate capacitance. Each line node carries an off NMOS and an off PMOS with 1 µm² of drain each,
and its transmission-gate tap (used or idle), which loads it with junction and overlap capacitance
only. With skip inverters of 3.4 µm NMOS the mean step is 0.6249·d0 at tt, 0.6270 at ss and 0.6267
at ff, and every position lies within ±0.014·d0 (commit 297e54c).

No fix yet at the crossings: the balance holds at the three corners only. At ss_cold (1.71 V, −40 °C)
the step is 0.6116·d0 and the last position misses by −0.094·d0; at ff_hot (1.71 V, 125 °C) the step
is 0.6280·d0 and the last position misses by +0.021·d0. Both are recorded, not met. A
balance that holds at the crossings too needs a load whose share follows the supply as well as the
temperature; none was found in this work.

Run: exploration decks of the line beside the T2D replica chain at tt, ss and ff; dither bench,
development runs at tt, ss, ff, ss_cold and ff_hot (schematic).
