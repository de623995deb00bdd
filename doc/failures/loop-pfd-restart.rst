Saturated first sample after the divider's release
==================================================

In the first behavioural closed loop the fine code fell from 650 to 0 at the first update after
RESTART was released, and the loop then slipped cycles.

Cause: two faults. The behavioural T2D ignored CAL while RESTART was high, so normalization took
the count of an idle chain (code 0) and the proportional gain came out about 80 times too large.
And while the divider was held, reference edges set UP with no FB edge to end the measurement, so
the first FB edge after the release ended an interval of hundreds of nanoseconds.

Fix: the calibration path is independent of RESTART, and the PFD is held in reset while RESTART is
high (``rodac_pfd`` has a RESTART input driving its reset through a kit ``and2b`` cell). The logic
also drops the two samples after the release that may hold a measurement started before it.
