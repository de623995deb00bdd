DCO false operating point with xhigh_po loads
=============================================

What failed
-----------
A ring transient started from an initial condition on one stage settled in a state that cannot exist:
the replica output at 3.2 V with a 1.8 V supply, 24 mA from the supply and no oscillation. The plain
operating point of the same deck was correct.

Cause
-----
The parallel load resistors were ``res_xhigh_po`` in series with diffusion. The kit's xhigh_po body
resistance is an expression of its own terminal voltages. Forced by the initial condition, the
operating-point solver found a second, non-physical solution of that expression.

Fix
---
The ring's load resistors are ``res_generic_nd`` only, and the start-up kick in the benches is a small
differential step near the operating point (V_DD - 0.1 V and V_DD - 0.25 V on one stage). The bias
block keeps its xhigh_po segments, which are not forced.

Run
---
A ring transient at tt at the 26 uA point, in a development run.
