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

The first threshold is t1 = s1 + S - D, where s1 is the delay of stage 1, S the snapshot aperture (how
long before the freeze crosses mid-rail a stage must cross it to be recorded as passed) and D the stop
path (edge selects to ``freeze``) less the start path (edge selects to ``n0``). A trim moves t1 at one
corner only, so S and D must follow d0 over the corners. With the circuit as it stands, D is 74 ps at tt
and 92 ps at ss, and S is 79 ps at tt and 125 ps at ss, so t1 reads as follows.

.. list-table::
   :header-rows: 1

   * - Circuit
     - tt t1/d0, REF / FB first
     - ss t1/d0
     - ff t1/d0
     - Faults tt / ss / ff
   * - as it stands (d0 31.1, 40.1, 24.2 ps)
     - 1.08 / 1.08
     - 1.84 / fit empty
     - 0.62 / 0.62
     - 0 / 3 / 2
   * - A: transmission-gate snapshot, freeze from ``stop`` (``or2_1``), ``first`` into the two start inverters, no trim
     - -5.77 / -5.77
     - not run
     - not run
     - 2 / - / -
   * - D: as A with ``or2_4`` and a 0.85 um trim
     - 0.66 / lost
     - first slot lost
     - 0.44 / 0.44
     - 5 / 6 / 2
   * - E: as D with a 1.5 um trim, and the PFD reset at power-up in the deck
     - 0.85 / 0.85
     - 1.75 / 1.66
     - 0.81 / 0.92
     - 2 / 4 / 1
   * - F: as E with 1 um transmission gates
     - fit empty
     - fit empty
     - not run
     - 3 / 4 / -

None was kept. In A the weak ``or2_1`` took 264 ps to drive both freeze phases. In D the first slot lost
its measurement at tt (the chain stopped at stage 20 for 13 ns) and its DN edge at ss, as earlier circuits
did when the power-up state of the deck moved. For E and F the deck held the PFD in reset by ``RESTART``
for the first 0.5 ns and limited the step to 50 ps, and the first slot was then measured at every corner.
That deck is not the bench's. On the circuit as it stands the same deck reads as before at ss (t1 73.6 ps
REF first, FB-first fit empty) and t1 at 0.60 d0 each way at ff, but at tt the measurement after the
saturated one reads 4 where the staircase gives 3 (t1 33.9 ps each way), so that case at tt lies within
the solver's error and the bench keeps its deck. In E d0 is 31.9, 41.2 and 24.8 ps at tt, ss and ff, the least release
margin 1786, 2481 and 1378 ps and the least start margin 1950, 2694 and 1504 ps. In F the codes no longer
fit one offset (179 ps read 5 and 86 ps read 3 at tt), probably because every later stage now couples
into the held snapshots through the larger gates, and d0 rose to 34.5 ps at tt and 44.8 ps at ss.

The apertures of the snapshots were measured in a deck of three stages, one snapshot and register on an
odd and an even node, and the freeze phase generator with its full load. The transmission gate closes
alike for both polarities, which is why the FB-first fit exists at ss in E.

.. list-table::
   :header-rows: 1

   * - Snapshot, S odd / even (ps)
     - tt
     - ss
     - ff
   * - clocked inverter
     - 79.4 / 75.6
     - 92.8 / 121.3
     - 62.9 / 64.7
   * - transmission gate, 0.42 um
     - 31.7 / 37.8
     - 48.9 / 48.8
     - 35.6 / 33.8
   * - inverter and 0.42 um transmission gate
     - 69.3 / 54.4
     - 89.0 / 89.9
     - 59.5 / 50.2
   * - transmission gate, 1 um
     - 25.6 / 37.1
     - 36.6 / 44.1
     - not run

In the T2D of E, path decks give D = 29.6, 39.7 and 34.3 ps and s1 = 29.0, 40.9 and 21.7 ps at tt, ss
and ff, so S is 28, 69 and 34 ps (t1 taken at the middle of each fit). D now tracks the gates, but S at ss is twice its value at tt, because
both devices of the gate have little overdrive near mid-rail at 1.71 V. A sampler with full gate drive and
no polarity of its own (a sense amplifier on each stage, or a chain that stops at the freeze, so that no
later stage couples into the held nodes) has not been tried.

Earlier, a start path of ``inv_1`` with a 1.1 um ``res_xhigh_po_0p35`` into the last start driver gave t1
at 0.31 d0 at ss and did not converge at ff. Copies of the loads of ``done``, ``done_d`` and ``freeze`` on the
start path read 0 for 179 ps at ss, since they add the path difference but not the aperture.

The measurement after a saturated one is still lost at ss in every circuit above. In E the saturated
measurement ends at the chain end 7.84 ns after its REF edge, is written at 9.79 ns, and the chain reset
lasts from 10.29 to 12.38 ns, while the next start reaches stage 1 about 0.93 ns after the next REF edge
at 10 ns. Write and reset must end about 1.5 ns sooner. Freeze from ``stop`` does not help, because the
next write still waits for ``done`` to clear.

Runs: the T2D bench at tt, ss and ff (schematic), run folders below ``build/dev/t2d-t1b``, and decks of the
snapshot and of the two paths in ``build/dev/t2d-t1b/probe``.

A replica capture was also tried on the circuit as it stands. The freeze was issued only after
``done_d`` had passed a replica stage (loaded by a second stage), a replica snapshot with its clocks
held on and a replica register, and the start path carried copies of the loads on ``done_d``, a stage,
an ``inv_1`` in place of the snapshot's inversion, a register and a ``buf_4``. The T2D grew by about 9%
in transistors. With a 1.97 um2 trim t1 read 0.26 d0 each way at tt, 0.05 d0 at ff and 0.83 d0 FB first at
ss, so t1 - d0 was -22.9, -6.7 and -23.1 ps at tt, ss and ff, a spread of 16 ps against 43 ps before.
A trim of 2.85 um2 brought tt back to 1.08 d0. In a deck of the replica alone its delay from the stage
output to the register input was 127.8, 179.5 and 96.2 ps (4.1, 4.5 and 4.0 d0), about 50 ps longer than
the snapshot's own aperture at every corner, and the ``inv_1`` standing in for the snapshot's inversion
does not follow ss. The longer start path also let the chain reset end 53 ps (tt) before the start fell
in the saturated and recovery slots, and at ss the recovery and the measurement after it lost their
writes, because the write window still opens at ``done_d`` while the freeze now comes a replica delay
later. None of it was kept.

Runs: the T2D bench at tt, ss and ff with the replica (schematic), and decks of the replica alone at the
three corners, run folders below ``build/dev/t2d-replica``.
