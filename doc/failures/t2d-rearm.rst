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

The PFD reset now ends sooner (see the note on the PFD overlap), and ``rearm`` watches the arbiter
through its own ``nand2_1`` on both arbiter outputs, on the ``nor4`` pin next to the output, instead of
waiting for ``n0`` at the end of the trimmed start path. The start trim is 1.97 um wide to make up for
the extra gate on the arbiter. With these changes the chain reset is released at 31.30 ns at tt, ahead
of the next stop, and t1 stays at 1.08 d0 each way, but the case still reads 4 where the staircase gives
3. At ff t1 is now 0.62 d0 each way (0.50 REF first before). The case reads 4 as well when the next REF
edge comes 1.7 or 5.4 ns after FB, and the register bits form a clean thermometer, while the same interval in the first slot of a deck reads 3. Something that outlives
the saturated measurement by more than 5 ns lengthens the next one by about one stage, and it has not
been found.

At ss the case is lost before the re-arm matters. The saturated measurement ends at the chain end about
8 ns after REF and is written 1.95 ns later, 0.04 ns before the next read, so the next measurement
finds ``done`` still set and is never written. This needs the shorter chain span at ss.

Earlier trials at tt, before the PFD change: taking ``rearm`` from ``first`` read 3 as it should, but the
extra gate on ``first`` delayed the start by 16 ps, so t1 rose to 48.9 ps (1.57 d0) each way. The
separate ``nand2_1`` read 4. Moving ``n0`` to the fast pin of the ``nor4`` alone, after the PFD change,
reads 5.

Run: the T2D bench at tt, ss and ff and four-slot decks of the case at tt (schematic), run folders
below ``build/dev/t2d-fix``.

Later
-----

Once the edge selects hold the arbiter until the chain reset begins (see the note on the arbiter
release), the case reads 3 at tt, as the staircase gives. Before that change the arbiter was released
58 ps ahead of the freeze in this case and in every other slot, which read right, so how the hold cures
the extra stage here has not been traced. At ss the case is still lost, for the reason above: the
saturated measurement is written 0.01 ns before the next read.

Run: the T2D bench at tt and ss (schematic), run folders ``build/dev/t2d-race/hold`` and
``build/dev/t2d-race/holdf``.

With the write window cut from eight to four ``and2_1`` gates, the saturated measurement of the recovery
slot at ss was written 0.41 ns before the next read (0.01 ns before), and every other code was unchanged,
but the next measurement was still lost. The chain reset begins 0.50 ns after the write and lasts
2.35 ns, until the reset monitor is back, so ``done`` is cleared 2.4 ns after the next REF edge, while the
freeze of that measurement is due about 0.9 ns after it. The capture alone cannot recover the case at
ss. The chain reset, and the monitor that bounds it, must end about 1.5 ns sooner.

The same run lost the first FB edge of the deck (the DN output did not rise until the second FB edge),
as did both runs of the start-path copies, while the committed netlist in the same tree did not. Each
change moved the deck's power-up state, and the bench holds the PFD's ``RESTART`` low from the start. The
change was not kept.

Run: the T2D bench at ss (schematic), run folders ``build/dev/t2d-t1/c`` and ``build/dev/t2d-t1/head``.
