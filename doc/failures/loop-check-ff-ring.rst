Ring in the ten-cycle check does not reach CKV at ff
====================================================

Run: the loop bench of the CI run on commit 030dddb at ff (band 4, code 314), development runs of
the same check deck at ff with the DCO's nodes saved, and the DCO start-up deck
(``benches/dco_start.sp``) at tt, ss and ff.

The check stopped with ``fewer than 2 CKV edges between 132.567 and 172.536 ns``: CKV showed one
edge at time zero and none until 521 ns, so CAL had no DCO period to count.

Two readings were withdrawn. A missing seed: three 2 fC kicks into the first stage after the preset
code changed nothing. A second, faster mode of the ring: the ring ran at 1.3 to 1.7 GHz with
±0.21 V of swing, but with its stages a third of a period apart, so in its own mode.

Cause: the check starts from a false operating point. The operating point of the whole top, found
by gmin stepping with device bypass on, put the DCO's bias at VPB 0.354 V, VNB 0.714 V and VREF
near zero, against 1.050, 0.989 and 1.549 V for the DCO alone at ff; without bypass the same
operating point does not converge at all. The bias filters (VPB's time constant is about 35 µs
with the DAC's gates on it) then held that state through the run, so the DAC gave far more current
than the code asked for, the ring ran near 1.6 GHz, and the converter to full swing could not
follow it. The DCO alone starts at 600 MHz from its own operating point at every corner.

Fix: the check deck starts the DCO's bias nodes (the multiplier, VPB, VNB, VPC, VREF and the fine
gate bias) at the operating point of the DCO alone, found by a small deck in the same run
(``benches/dco_bias.sp``), and the bench stops by name when VPB, VNB or VREF start more than 20 mV
from it. The DCO bench gained a start-up check from its own operating point
(``dco_start_ok``), which passes at tt, ss and ff.
