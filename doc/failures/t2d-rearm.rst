T2D misses a measurement that follows a saturated one closely
=============================================================

At tt a REF edge 1.4 ns after the FB edge of a saturated measurement (REF first by 8.6 ns) was kept by
the PFD, but the T2D read 0 for the 108 ps interval that it started. The chain was still held in reset
when the new start reached stage 1, 2.3 ns after that FB edge.

Cause
-----

Re-arming waited for the PFD to reset (``any`` low) and then for the capture delay cell
(``clkdlybuf4s50_1``, about 0.95 ns at tt) to fall again before the chain reset was released. A shorter
kit delay cell (``clkdlybuf4s25_1``) made the write pulse too short, and the output registers kept stale
codes (16 in every slot at tt). Released from ``done`` alone, the chain reset was skipped whenever the PFD
had reset before the window closed, because the chain end was then already idle.

Fix
---

The write window is eight ``and2_1`` gates long, and each gate is also cleared by ``done``, so the window
is ready again as soon as ``done`` falls. The chain reset is held from the end of the write pulse until
``done`` falls, and ``done`` is cleared only while that reset is asserted and the chain input ``n0``, the
chain end and a reset monitor are back at their idle levels. The monitor is a 40 fF node that stage 2
discharges in every measurement and that a 0.42 um device resets, so it comes back later than any stage
(95 fF/um of reset width against at most 60 in the chain). No timer stands between the reset and the
next measurement.

This does not yet meet the case that showed the fault. The T2D is re-armed 1.45 ns after the PFD has
cleared at tt, because the PFD clear, the arbiter, the start path and the re-arm gates follow each other,
so a REF edge 1.4 ns after FB still finds ``done`` set. Its measurement is frozen when ``done`` is set
again, about 0.3 ns late, and reads 9 for 121 ps where the staircase gives 3. The bench fails on it.

Run: the T2D bench at tt (schematic), run folder ``build/dev/t2d/tt``.
