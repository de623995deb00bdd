DCO bias start-up device outside the model bins
===============================================

What failed
-----------
Every deck at ss stopped before the transient with "Fatal: Pclm is not positive" for the start-up
pull-up ``xs1`` of the bias.

Cause
-----
The pull-up was a 0.42 um by 20 um PMOS. The slow corner's bin for that length has a negative
``pclm`` after the corner shifts, which BSIM4 refuses.

Fix
---
The pull-up is 8 um long. It passes about 1 uA, which the running bias turns off through ``xs2``.

Run
---
The DCO tuning deck at ss, in a development run.
