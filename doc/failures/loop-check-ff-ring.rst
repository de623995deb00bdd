Ring in the ten-cycle check does not reach CKV at ff
====================================================

Run: the loop bench of the CI run on commit 030dddb at ff (band 4, code 314), and development runs
of the same check deck at ff with the ring's nodes saved.

The check stopped with ``fewer than 2 CKV edges between 132.567 and 172.536 ns``: CKV showed one
edge at time zero and none until 521 ns, so CAL had no DCO period to count.

First reading, now withdrawn: the seed. A 4 mV differential step at the operating point of the DCO
deck grows to full swing within a nanosecond at ff, so the symmetric point is unstable, and a short
current pulse after the preset code was expected to start the ring. Three 2 fC kicks into the first
stage at 95, 100 and 105 ns changed nothing.

What the saved nodes show: the ring does oscillate from about 95 ns, when the preset code reaches
the DAC, but at about 1.63 GHz with ±0.21 V of differential swing around a 1.75 V common mode, and
the differential-to-full-swing converter does not follow it, so CKV stays low. The DCO deck at the
same corner and code runs at 600 MHz, starting from an initial condition that puts the first stage
100 and 250 mV under the supply. The load bias (vp) was still falling, 1.03 V at 90 ns to 0.77 V at
310 ns, and the current node rising, 0.84 V to 0.96 V, so the swing loop had not settled in 200 ns.
Presumed cause, not yet confirmed: from the symmetric operating point the ring at ff and −40 °C
starts in a second, faster mode with a small swing, which the slow swing loop lets persist.

Fix: none yet; lock_check_count and lock_check_correction stand in ``signoff/pending``. The ring
must start in its own mode from the operating point at every corner, which the DCO bench does not
test today.
