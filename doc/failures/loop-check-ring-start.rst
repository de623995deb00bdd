Ring did not start in the ten-cycle check
=========================================

Run: the ten-cycle check at tt, band 5, code 406, on the redesigned DCO (unit sinks over the
poly resistor), run with ``benches/loop.py``'s ``transistor_check`` outside signoff.

The check stopped with ``fewer than 2 CKV edges between 132.6 and 172.6 ns``: CKV sat near 0.2 mV
until 400 ns, so the count that CAL takes had no DCO period to measure.

Cause: the check deck starts every block from its DC operating point. The redesigned ring has a
symmetric operating point that it leaves only through the simulator's rounding, which took about
400 ns. The DCO benches start the ring with an initial condition and so never showed it.

Fix: the check deck sets the same small differential step on the ring's first stage as the DCO
benches (``.ic`` on ``xtop.xdco.xring.a1p`` and ``a1n``), as noise does on silicon.
