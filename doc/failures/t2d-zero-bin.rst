T2D has no zero bin
===================

At tt, intervals between -17 and +4 ps at the PFD pins read +1 or -1 (and +2 or -2 after the PMOS of the
first-edge gate was reduced), although the thresholds seen at 50 to 150 ps put the first one near 27 ps.
Near zero the T2D counted one or two stages too many, so it had no zero bin.

Cause
-----

The chain was started by the OR of the two edges (``any``), whose pull-downs are in parallel. When the
second edge came within about 80 ps of the first, both pull-downs helped, and the PMOS stacks stopped
fighting sooner, so the start came up to 30 ps earlier (89 ps after the first edge at zero against 107 to
128 ps at 80 ps). The AND that stops the chain (``both``) was 8 ps slower when the edges coincided. The
time from the start of stage 1 to the freeze, less the interval, fell from 118 to 123 ps at zero to 93 to
98 ps at 80 ps, so the staircase bent near zero.

Fix
---

The start is taken from the sign arbiter through a NAND whose stack is split into both orders. Exactly
one arbiter output falls whatever the interval, so the start no longer depends on when the second edge
comes. The arbiter is made of ``nand2_4`` cells driven by ``a21o_4``, so its extra delay when the edges
nearly coincide is short. It only delays the start, so it lowers the code near zero and keeps it
monotonic. The dummy load on ``won_up`` now matches the sign snapshot on ``won_dn``. With these changes
the same offset is 22 to 25 ps from 12 to 80 ps on both sides, and with a trim load of 2.1 um2 on
``start4`` the T2D reads 0 up to 30 ps each way at tt, with t1 at 1.08 d0 on both sides.

The fix holds at tt only. At ss the arbiter resolves more slowly, the zero bin widens and the fit of
either side is empty (by 16 and 19 ps). At ff t1 is 0.65 d0 REF first and 0.85 d0 FB first.

Run: development decks of the T2D bench with six intervals near zero at tt (schematic), run folder
``build/dev/t2d/zero``.

Open
----

With the bench at ``trtol`` = 0.5 and times printed to 0.01 ps, the ss and ff cases read as follows.

At ff the fit holds each way, but the first bin is too narrow: t1 is 12.2 ps (0.50 d0) REF first and
15.0 ps (0.62 d0) FB first, with d0 at 24.2 ps. Intervals of 23.7 ps read 1 each way. At tt t1 is
1.08 d0 each way, so the trim on ``start4``, a MOS capacitor, does not track the gates of the stop path
over the corners, and no single trim puts both corners within 15%.

At ss the fit is empty each way, by 15.8 ps REF first and 19.9 ps FB first, but not near zero. The
points that conflict are 43.2 ps (code 1) against 88.2 and 178.6 ps (codes 1 and 3) REF first, and
120.2 ps (code 3) against 179.4 ps (code 3) FB first. Held to the odd stages alone (falling) or to the
even stages alone (rising), the REF-first codes fit, and the odd stages need an offset at least 15.8 ps
larger than the even ones (FB first, the odd stages alone miss by 3.2 ps). The odd stages are therefore recorded as passed earlier, against their
mid-rail crossings, than the even stages, and the bins alternate in width by about that much around
d0 = 40.1 ps. The PFD outputs match the intervals at the pins within 2 ps. A snapshot gate
(0.84/0.42 um) that trips away from mid-rail at this corner would do this, which has not been checked.

Run: the T2D bench at tt, ss and ff (schematic), run folder ``build/dev/t2d-cpu/final``.

With the edge selects holding the arbiter until the chain reset (see the note on the arbiter release),
t1 is unchanged at tt (33.5 ps each way, d0 31.1 ps) and at ff (15.1 ps REF first and 15.0 ps FB first,
d0 24.2 ps). At ss t1 is 73.7 ps REF first with d0 at 40.1 ps, and the FB-first fit is still empty (the
codes need an offset above 1170.0 ps and below 1150.2 ps).

A start path with ``inv_1`` in place of the two ``nor2_1`` and a 1.1 um ``res_xhigh_po_0p35`` into the
gate of the last start driver, in place of the MOS trim, was tried. A deck of the start path alone
gave its delay against the old path as 0.8 ps shorter at tt, 32 ps shorter at ss and 11 ps longer at ff.
In the T2D bench t1 stayed at 33.5 ps each way at tt, and at ss both sides fitted, but t1 fell to
12.7 ps REF first and 12.5 ps FB first (0.31 d0), far below what the deck of the path alone gave. At ff
the operating point did not converge (singular matrix at ``freeze``), and at tt ngspice printed
range errors during gmin stepping, so the change was not kept.

Run: the T2D bench at tt, ss and ff (schematic), run folders ``build/dev/t2d-race/holdf``,
``build/dev/t2d-race/hold`` and ``build/dev/t2d-race/rc``, and decks of the start path alone in
``build/dev/t2d-race/path``.

The delays of the two paths were measured in a deck of the PFD and the T2D alone, with one interval of
100 ps REF first. From the edge selects the start reaches ``n0`` in 492 ps at tt and 655 ps at ss, and
the stop reaches ``freeze`` in 567 ps and 747 ps, so the stop is 74.3 ps longer at tt and 91.8 ps longer
at ss. The start is not short of gates. The arbiter and ``first`` (127 ps at tt) take as long as
``both_b``, ``both`` and the stop ``or2`` (132 ps). The difference comes mostly from the loads on ``done``
and ``done_d`` (the latch feedback, the capture gates and the ``freeze_b`` pass gate), which the start
path does not carry.

With these delays and stage 1 switching 29 ps after ``n0`` at tt (41 ps at ss), the freeze must come
about 79 ps after stage 1 crosses mid-rail at tt, and about 125 ps at ss, before the snapshot records
the stage as passed. That is 2.5 d0 at tt and 3.1 d0 at ss. This snapshot offset, not the path
difference, sets t1 and its spread over the corners. A start path that copies the stop path gives t1
equal to the stage 1 delay plus this offset, about 3.5 d0 at tt and 4.1 d0 at ss, so it cannot bring t1
to d0 by itself.

Two such copies were run at ss and not kept. With an ``or2_1`` ahead of ``start1``, the latch gates on
the pins of ``xset`` and ``xclear``, and the loads of ``done``, ``done_d`` and ``freeze`` copied onto
``start2``, ``start3`` and ``n0`` in place of the trim, an interval of 179 ps read 0 each way (3 before)
and 1000 ps read 14 (16 before). With the copied loads alone, 179 ps read 1 each way and 1000 ps read
15. Both runs also lost the first FB edge of the deck (see the note on the re-arm).

Run: decks of the two paths at tt and ss, and the T2D bench at ss (schematic), run folders below
``build/dev/t2d-t1``.
