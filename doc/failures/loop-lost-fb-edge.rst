FB edges lost inside d_cosim in the settling run at tt
======================================================

Run: the loop bench of the CI run on commit f190510 at tt (settling run, reference buffer with
dither, PFD and T2D on transistors, behavioural DCO and divider, logic in ``d_cosim``).

The run stopped at 1.80 µs with ``loop failed: the behavioural divider's FB edge at 1802.8267 ns
never left d_cosim (2 lost)``. The bench compares every FB edge that the behavioural divider dumps
with the cosim output and the FB net, so it named the loss instead of reading the T2D's
saturated code that followed it as a phase error, as the first closed loop did.

Cause: not found. Small ``d_cosim`` decks with 200 code changes each, and an earlier full settling
run at tt, lost no edge. The code model of ``d_cosim`` cannot undo a simulation step, so an output
posted in a step that ngspice then rejects may be dropped; that is the mechanism suspected, not
shown.

Fix: none yet. The rows lock_tt and power, which the previous release met, stand in
``signoff/pending`` with this reason. The next step is to take the behavioural divider's FB out of
``d_cosim`` (a kit-cell divider on the behavioural CKV, or an XSPICE digital divider) so that no
edge has to cross the bridge twice.
