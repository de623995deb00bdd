Dither step drifts from d0/4 with supply and temperature
========================================================

The first switched loads were MOS capacitors of one polarity, an NMOS on the falling node and a PMOS on
the rising node, like the load devices of the T2D's growing stages. With the sizes set near d0/4 at tt,
the mean step against d0/4 was 1.006 at ss and 1.063 at ff, a spread of 5.7% that no single size could
centre within 3%. Runs of tt at 1.89 V and at -40 C moved it by +3.2% and -3.3%, so supply and
temperature, not the process, set the drift.

Cause
-----

A MOS capacitor of one polarity is inverted only over the part of the swing above its threshold. That
part grows with the supply and shrinks as the threshold rises in the cold, while the stage's own load,
the next stage's NMOS and PMOS gates and its drains, changes far less. The T2D's footer and header,
missing from the first replica, added about 0.7% to the drift.

Fix
---

Each load unit is an NMOS and a PMOS capacitor with widths in the ratio of the next stage's gates
(3.2 to 7.6 um), so the unit follows the stage's own load over the whole swing. The replica stages pull
down through a footer and up through a header of the T2D's sizes. The mean step against d0/4 is then
0.991 at tt, 1.004 at ss and 1.001 at ff.

Run: dither bench, development runs at tt, ss and ff, and tt at 1.89 V and at -40 C (schematic).

These loads missed d0/4 at ss, 1.71 V and -40 C and were replaced by one device a node, as described in
"Dither steps short of d0/4 at the slow cold crossing".
