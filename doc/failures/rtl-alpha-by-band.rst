DCO gain table indexed by M
===========================

The logic normalizes the loop gain with Kp = KN (X_b + fine) / (α·M·count). The first table held
one α for each M, fitted where the lock landed at tt and ss. On the DCO with the DAC at four times
the current and two cells a ring stage, the DCO bench judged that table at the lock point of each M
and found it outside the ±4% line at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst gain error, table by M (%)
     - Worst gain error, table by band (%)
   * - tt
     - −6.0 (M = 5)
     - −2.1 (M = 4)
   * - ss
     - +6.2 (M = 4)
     - −3.9 (M = 4)
   * - ff
     - −13.0 (M = 6)
     - +3.9 (M = 6)

Cause
-----

For one M the lock falls in different bands at different corners (M = 6 in band 5 at tt, band 6
at ss and band 3 at ff), and the ring's α falls steeply with band, from about 1.1 in band 2 to 0.8
in band 8. No α for M fits all three corners, and the best centring still leaves ±10% at M = 6.
Within one band the corners agree far better (band 5 gives 0.869, 0.878 and 0.876 at tt, ss and
ff).

Fix
---

The table is indexed by band (α_b, q0.8, 16 entries), and the normalization block registers
α_b·M from the band and M where it registered α_M·M before. X_b and α_b of each band
are centred over the DCO bench at tt, ss and ff, at the corners where a target from 400 to 800 MHz
locks in that band, over the whole fine range. Bands 1, 11 and 12 follow the one corner that reaches
them with 10% of range to spare, and bands 0 and 13 to 15 follow all three corners. Over the 4,803
lock points of 400 to 800 MHz in steps of 0.25 MHz at the three corners, the gain error runs from
−3.91% (ss, band 3) to +3.90% (ff, band 3). Band 3 sets the figure, because α there is 1.017,
1.077 and 0.987 at tt, ss and ff, so no single value does better than about ±3.9%.

The divisor's α_b·M reaches 2,216 (band 1 at M = 8) against 1,696 before, so the products of the
count take one more bit. The normalization block grows by about 330 generic cells, and the timing
estimate at sky130_fd_sc_hd__ss_100C_1v60 with a 5% derate gives +1.70 ns on the sample-to-DAC
path. Its worst setup path, at −1.48 ns, ends in the PI filter's accumulator, as it did before the
change (−2.23 ns).
