Logic clocked twice by a slow bridge input
==========================================

The first closed loop with behavioural blocks (M = 6, tt) lost lock some 60 cycles after the
divider's release: the fine code jumped by about 330 in one cycle, the phase error ran to several
nanoseconds and the PFD slipped cycles.

Cause: the ``adc_bridge`` models had ``in_low = 0.7 V`` and ``in_high = 1.1 V``. A rising edge
that a time step caught between the two thresholds made the digital input go from 0 to X and then
from X to 1, and Verilog counts both as a positive edge. The behavioural T2D started a measurement
on the second one and returned a saturated code, and the logic could be clocked twice in one cycle.

Fix: both thresholds at VDD/2 (``benches/closedloop.py``), so no input passes through X. The same
loop then settled a 0.6 ns step with the right sign and no jump.
