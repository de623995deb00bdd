T2D thresholds measured directly: first threshold and alternating bins
=====================================================================

The T2D bench now measures every threshold from the codes at the T2D's ports, each way, bracketed to
d0/10 around thresholds 1 to 8, with d0 the slope of thresholds 1 to 8. On the current circuit it gave
the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - d0 REF / FB first (ps)
     - t1 REF / FB first (d0)
     - odd stage bins (d0)
     - even stage bins (d0)
     - 9 ns then 1 ns
     - 9.5 ns then 1 ns
   * - tt
     - 30.8 / 30.9
     - 1.01 / 1.01
     - 0.97 to 1.13
     - 0.87 to 1.02
     - 31, 18 (read)
     - second edge lost
   * - ss
     - 41.2 / 41.6
     - 1.09 / 1.03
     - 0.34 to 0.45
     - 1.49 to 1.63
     - 31, 31 (16 or 17 due)
     - second edge lost
   * - ff
     - 24.3 / 24.3
     - 0.32 / 0.32
     - 0.54 to 0.65
     - 1.30 to 1.48
     - 31, 20 (read)
     - second edge lost

The bench passes at tt and fails at ss and ff. At ff the first threshold is 7.7 ps each way, a third of d0.
At ss and ff the bins of odd and even stages alternate, so every linear bin is outside 0.75 to 1.25 d0. At
ss the 1 ns interval after a 9 ns one, with the reference edge 35 d0/8 early, reads 31, the code of the
saturated measurement before it. The 9.5 ns case, recorded only, loses the second measurement's reference
edge at every corner: it arrives about 0.3 ns after the FB edge, inside the PFD's reset (0.41 ns at tt, 0.57
ns at ss). The first thresholds agree with the design review's direct sweeps at tt (1.04 to 1.13 d0) and ff
(8.7 ps) within the bench's brackets of d0/10. At ss the review gives 1.18 d0, and this bench 44.7 ps, or
1.09 d0 over the slope of thresholds 1 to 8 (41.2 ps); the two agree if the review's d0 was a stage delay
near 38 ps, which this bench does not measure.

Cause
-----

The start and the stop take separate paths whose difference does not scale with d0, which sets t1. The
snapshot's aperture depends on the polarity of the node it samples, which makes odd and even bins unequal.
At ss the saturated measurement is captured and reset too late for the next edge. These are the causes
that the design review gives for the same circuit.

Fix
---

None in this circuit. The shared-path T2D of the architecture replaces it; this bench runs unchanged on
it, since it reads only the ports of the PFD and the T2D.

Run: development runs of the T2D bench at tt, ss and ff (``python3 benches/t2d.py --corner C``,
schematic), run folders ``build/dev/t2d/C``.
