T2D misses a second calibration cycle at 400 MHz
================================================

The logic holds CAL high for several reference cycles. At ss with CKV at 400 MHz the first cycle was
measured, but the second cycle was never captured and the outputs kept the first count.

Cause
-----

The calibration flip-flop ``cal_go`` was held in reset by ``cap_late_n``, which is released only once
``done`` has been cleared and the late capture phase has fallen again. A 400 MHz period can start
5 ns after the reference edge, behind the synchronizer, so this release came after the next reference
edge and the flip-flop missed it.

Fix
---

``cal_go`` is reset by the capture pulse itself (``cap_pb``), so it is free again as soon as the count
is written.

Run: development runs of the T2D bench at ss (schematic), before and after the fix.
