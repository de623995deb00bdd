DCO DAC output compliance at the slow corner
============================================

What failed
-----------
At ss (1.71 V, 125 C) the DAC with every cell on gave 153 uA into 0.6 V but 23 uA into 0.95 V, so
the ring's current node, near 0.9 V at the top code, would have starved the top band.

Cause
-----
The steering switch to the ring is an NMOS driven straight from the line, so that no inverter is
needed. Its source sits at the current node, and body effect raised its threshold to about 0.75 V,
leaving almost no overdrive at 1.71 V. The cascode gate was also low (0.49 V at ss).

Fix
---
The switches to the ring are ``nfet_01v8_lvt``, the cascode gate diode is half a source unit (0.71 V at
ss), and the ring's current-node diode is twice as wide. The DAC now gives 144 uA into 0.85 V at ss,
within 1% of its value at 0.5 V.

Run
---
Operating-point decks of the DAC into 0.85 V and 0.95 V at ss, in a development run.
