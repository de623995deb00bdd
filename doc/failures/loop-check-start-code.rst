Ten-cycle check started from a stale code
=========================================

The tt run of the loop bench on commit dace286 printed check_fine = 260, the preset code, while the
settling run's fine code was 263 at its end (256 at 1.6 µs, 225 after the step, 262 at 2.0 µs).

Cause: the code was read from the event trace at 10 ns after the last change of the thermometer
line F0, which had last changed early in the run, not at the end of the run.

Fix: the code is read at the end of the settling run (235 reference cycles). The check of that
run was made from code 260, three fine steps from the settled code, which the logic's loop takes
up after the release.
