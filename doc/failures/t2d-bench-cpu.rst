T2D bench with directly measured thresholds takes 22 to 30 CPU-minutes a corner
================================================================================

The T2D bench now reads every threshold from the codes at the T2D's ports, each way, with intervals at
most d0/10 apart around thresholds 1 to 8 and one interval a bin for stages 9 to 31, in one ngspice
session that loads the deck once and reruns the transient for each pass. On the current circuit it took
the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Measurements
     - Passes
     - CPU (s)
   * - tt
     - 146
     - 5
     - 1,339
   * - ss
     - 166
     - 10
     - 1,355
   * - ff
     - 138
     - 8
     - 1,792

The architecture's budget for the whole bench is 5 CPU-minutes a corner, and the blocks bench and the
loop bench each run the same transfer.

Cause
-----

Loading the deck costs about 60 s (48 s of subcircuit expansion). After that each measurement costs 8 to
10 s whatever its interval: about 440 accepted time points, each of about four Newton iterations, at 6 ms
of device evaluation for the PFD, the T2D and the 38 kit buffers around them at ``trtol`` = 0.5. An idle
stretch between measurements costs almost nothing. The plan itself needs about 130 measurements: 16 coarse
intervals, three to four more around each of the 16 linear thresholds, 46 for the far staircase, two
saturated intervals, three calibrations and the four long-interval cases. A staircase whose odd and even
bins differ, as at ss, defeats the line that places the windows and takes more passes.

Within 5 CPU-minutes the session has room for about 25 measurements, fewer than the linear thresholds
alone need at d0/10.

Fix
---

None yet. The bench keeps the measurement plan and records its CPU (``t2d.cpu_s``). Cutting it needs
fewer devices switching in each measurement or a cheaper far staircase; the solver tolerance was set at
0.5 for the first threshold's accuracy (see the failure note on the solver tolerance) and was not loosened.

Run: development runs of the T2D bench at tt, ss and ff (``python3 benches/t2d.py --corner C``,
schematic), run folders ``build/dev/t2d/C``; CPU is the bench's own total, ngspice included.
