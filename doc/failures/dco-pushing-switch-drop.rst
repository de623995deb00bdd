DCO pushing at the slow corner, 800 MHz
=======================================

What failed
-----------
At ss the DCO moved 0.455% per 1% of supply at 800 MHz (band 13, code 219), above the 0.4 limit of
the specification. The other targets (400 to 700 MHz) were between 0.26 and 0.31.

Cause
-----
At the top bands the DAC carries about 136 uA into a current node near 0.87 V. The 1 um steering
switch to the ring dropped 0.12 to 0.16 V, which put the band cascodes' drains near 1.0 V against a
saturation limit of about 1.05 V (cascode gate 0.71 V plus threshold). A 1% lower supply lowers the
cascode gate and the switch's gate drive together, so the cells left saturation and the current fell
with the supply.

Fix
---
The band and base steering switches are 3 um wide. The same deck then gives 0.194% per 1% at
800 MHz.

Run
---
The pushing deck of benches/dco.py at ss on the ss tuning table, with 1 um switches (0.455) and
with 3 um switches (0.194), in development runs. The DAC has since moved to PMOS switches to the
ring (see the note on the DAC switch headroom).
