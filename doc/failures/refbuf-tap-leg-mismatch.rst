Tap select legs setting the positions under mismatch
====================================================

With each tap read by its own tri-state leg (0.53 µm NMOS and 0.42 µm PMOS at the tap, the same in
series for the select) onto a shared node, the positions at tt met ±0.02·d0 without mismatch, but the
first four mismatch samples of ``make dither-mc`` gave worst errors of −0.457, +0.560, +0.701 and
−0.334·d0. The errors did not grow along the line: in the second sample, positions 3 and 7 were off by
−0.365 and +0.560·d0 and the positions between them by less.

Cause
-----

Each position passes its own leg, whose small devices pull the loaded shared node down in about
100 ps. A threshold mismatch of about 18 mV in a 0.53 by 0.15 µm device moves that delay by several
picoseconds, and the error belongs to one tap alone, so it is not common to the positions.

Fix
---

Each tap reaches the shared node through a transmission gate (1.5 µm NMOS, 3 µm PMOS), so the line's
own large unit drives the shared node and no small device of one tap sets its delay. The gates are
static selects, so their size loads each line node only with junction and overlap capacitance, and
every line node carries one.

With the gates the 16 samples give worst errors of 0.024 to 0.113·d0 (−0.113·d0 worst), about seven
times less than the legs but still outside ±0.02·d0. Each position spreads by 0.031 to 0.053·d0 (one
standard deviation) and the spread still does not grow along the line, so each tap's own path, its
gate and the crossing of its node under the shared node's load, still sets it. How much each part
gives was not measured. No fix yet: a smaller spread needs larger gates and line devices or a lighter
shared node, which load the line and move the step's balance over corners.

Run: ``make dither-mc`` at tt on the leg mux (schematic), stopped after four samples once the cause
was clear; ``make dither-mc`` at tt on the gate mux, commit 297e54c (schematic).
