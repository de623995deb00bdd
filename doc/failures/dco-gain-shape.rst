DCO gain shape below the planned alpha
======================================

What failed
-----------
The plan asks for alpha = d ln f / d ln I of at least 0.9 in every band. The ring reaches it in the
bottom and top bands, but at tt alpha falls to 0.83 in band 7 (640 to 716 MHz) and stays below 0.9 in
bands 5 to 10, and at ss it falls to 0.79 in bands 7 and 8. This is not fixed.

Cause
-----
Two effects bend f(I) below a straight line through zero. The triode load changes shape with its
overdrive, from nearly saturated at the bottom current to nearly linear at the top, so its effective
resistance is not exactly V_SW / I at every current. The gate capacitance of the input and
regenerative pairs also grows as they move from weak to strong inversion. With ideal linear loads the
same ring still gives alpha of 0.87 to 0.91, so the second effect alone is close to the limit.

What was tried
--------------
Smaller input pairs, a larger regenerative pair, lower and higher V_SW, and 20 to 60 fF of added
linear capacitance changed alpha by a few hundredths. A 15 kohm parallel and a 1 kohm series resistor
in each load raised alpha in the bottom bands from about 0.8 to 1.0. Lower overdrive in the load needs
a load amplifier that reaches below 0.5 V, which was not built.

Consequence
-----------
The loop takes its gain from the per-band alpha and intercept that the DCO bench prints, so the
shape is measured rather than assumed, but the one-value alpha of the plan does not hold.

Run
---
Ring decks at tt with an ideal current, and the tuning tables of benches/dco.py at each corner, in
development runs.
