Ring did not start in the ten-cycle check
=========================================

Run: the ten-cycle check at tt, band 5, code 406, on the redesigned DCO (unit sinks over the
poly resistor), run with ``benches/loop.py``'s ``transistor_check`` outside signoff.

The check stopped with ``fewer than 2 CKV edges between 132.6 and 172.6 ns``: CKV sat near 0.2 mV
until RESTART fell at 393 ns, so the count that CAL takes had no DCO period to measure. An
initial condition on the ring's first stage at time zero did not help: the ring gave one edge at
band 0, code 0, where the logic's reset code leaves it, and stopped.

Cause: the simulator keeps a perfectly symmetric ring at its symmetric operating point, because
nothing in the arithmetic breaks the symmetry. The point is unstable: a 4 mV differential step
at band 5, code 406 grows to the full 310 mV swing within a nanosecond, and in the check the
divider's first edges after the release kicked the ring. On silicon, mismatch and noise start it.
The DCO benches start every run with a differential step and so never showed it.

Fix: the check deck injects 10 nA into one node of the ring's first stage for the whole run, a
tiny fixed asymmetry that stands in for mismatch. The DCO start-up bench in ``benches/dco.py``
(from all nodes at zero and from the operating point) is not run in CI and did not start within
300 ns at band 0, code 0 or band 5, code 406 for the same reason.
