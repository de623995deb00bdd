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

Open
----

With the bench at ``trtol`` = 0.5 the case reads the same (9 for 120 ps at tt). In a four-slot deck of
the case at tt, the REF edge that follows the saturated measurement comes at 31.09 ns and both PFD
outputs are high by 31.43 ns, while ``en`` rises only at 31.94 ns, 1.45 ns after the PFD cleared at
30.50 ns. On the way, ``n0`` falls 0.39 ns after ``first`` because of the trimmed start path, and
``hold`` falls 0.33 ns after ``done``. ``rearm`` is still high when the stop comes, so ``done`` is set
only at 32.05 ns and the chain, released at 31.94 ns, runs until the freeze at 32.34 ns.

Two gate changes were run at tt. Taking ``rearm`` from ``first`` instead of ``n0`` releases the chain at
31.56 ns, 80 ps before the stop, and the case reads 3 as it should, but the extra gate on ``first``
delays the start by 16 ps, so t1 rises to 48.9 ps (1.57 d0) each way. A separate ``nand2_1`` on both
arbiter outputs, with the start trim narrowed from 2.1 to 1.97 um, keeps t1 at 33.5 ps (1.08 d0) each
way and reads 4 where the staircase gives 3. Neither was taken. A shorter PFD reset, which holds UP and
DN together for 585 ps at tt where 250 ps is enough to avoid a dead zone, would give the release more
room than either.

Run: the T2D bench and four-slot decks of the recovery case at tt (schematic), run folders
``build/dev/t2d-cpu/full05``, ``rec_tt``, ``rearm`` and ``fix`` below ``build/dev/t2d-cpu``.
