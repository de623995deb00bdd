Divide-by-2 duty cycle skewed by the flip-flop output
=====================================================

What failed
-----------

The first cut of ``rodac_div2`` gave a CKOUT duty cycle of 51.15% at 800 MHz in
(benches/div2.sp, tt, schematic), with every inverter of the output buffer at a
2:1 pull-up to pull-down ratio. That leaves less than 1% of margin to the
specification's 52% before mismatch and corners are counted.

Cause
-----

The TSPC output node falls through one stage (the clocked output latch) but
rises through two (the precharged stage discharges, then the output pull-up
turns on). CKOUT therefore rises about 35 ps earlier, relative to its clock edge,
than it falls. With a single-edge toggle flip-flop this skew goes straight into
the duty cycle, 1.4% of a 2.5 ns period.

Fix
---

The skew is taken out in the output buffer. The first inverter has a weak
pull-up (1.6 um against 1.0 um) and the last a strong pull-down (7.2 um against
12 um). The correction is spread over two stages because a large change in one
lightly loaded stage moved the duty cycle by 3% for a 30% width change. The
buffer was also made faster overall, so that less absolute delay is left to
drift over corners.

Result
------

All figures are from the schematic with benches/div2.sp and 16 mismatch seeds
at each corner.

====== ========= ================== ==================
Corner Nominal   Lowest sample      Highest sample
====== ========= ================== ==================
tt     50.10%    49.74% (seed 11)   50.55% (seed 16)
ss     50.71%    50.14% (seed 11)   51.22% (seed 16)
ff     49.56%    49.20% (seed 11)   49.87% (seed 16)
====== ========= ================== ==================
