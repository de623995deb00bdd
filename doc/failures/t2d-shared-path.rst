T2D on one shared start and stop path
=====================================

The T2D was rebuilt so that one error pulse, set by the first edge and reset by the second edge
delayed through a replica of chain stages, starts the chain as it rises and freezes every stage as it
falls. Every form below failed, and none is in the tree: ``circuits/rodac_t2d.sp`` is still the T2D with
separate start and stop paths. Each was run in a development
deck of the PFD and the T2D driven through kit buffers (schematic), one interval a slot of 5 ns, with
the code read at the end of the slot.

Static stages with two enables
------------------------------

Each stage kept the 7.6/3.2 um inverter and took a series device on the side that it switches with:
an NMOS on ``run`` in the odd stages, which fall, and a PMOS on ``freeze`` in the even stages, which
rise.

.. list-table::
   :header-rows: 1

   * - Form
     - Result at tt
   * - enables twice the input device, four offset stages
     - stage delay about 40 ps; code 2 from 0 to 60 ps, 4 at 100 ps, 9 at 300 ps; the re-arm came 1.2 ns
       after both edges fell
   * - enables four times the input device, three offset stages
     - the 116 ps error pulse died in the enable tapers (``run`` and ``freeze`` never switched), because the
       two enable nets carry about 0.4 and 1 pF
   * - as above with seven offset stages
     - stage delay 33 ps; code 2 from 0 to 71 ps, 3 at 81, 4 from 90 to 120, 5 at 140, 6 from 160 to 200
   * - as above with the ``run`` taper slowed
     - ``run`` fell 43 to 49 ps after ``freeze``; code 0 up to 81 ps, 1 at 90, 2 from 100 to 140, 4 from 160
       to 200 (3 skipped); ss and ff alike

The even stages froze late. A PMOS enable turns off only near the top of its edge, and ``freeze`` drives
19 gates of 30 um, so its edge is slow: in one slot ``n2`` crossed mid-rail 38 ps after ``freeze`` did
and was read as passed, while the odd stages stopped within about 10 ps of ``run``. Codes came in pairs,
and a skew of the two tapers moved the pairing instead of removing it, because the two device types
turn off at different points of their edges. Neither form was kept.

Domino stages on one enable
---------------------------

Each stage discharges a precharged node ``x`` through its input and one NMOS on ``run`` and passes the
edge on through an inverter, so every stage switches the same way and one NMOS enable freezes all of
them alike.

.. list-table::
   :header-rows: 1

   * - Form
     - Result
   * - input 4 um above a 6 um enable, inverter 6/1 um, replica of seven stages with its enables tied on
     - monotonic at tt, bins 35 to 40 ps, code 2 at zero; the replica reset rippled through its stages in
       800 ps, because each stage's input held ``x`` down against its precharge
   * - input 5 um, enable 12 um, inverter 8/1 um, replica of five stages enabled by ``both``
     - code 6 at zero and bins of about 45 ps at tt, against a stage delay of 33 ps
   * - enable above the input and the node between them precharged
     - stage delay 53 ps at tt; bins 55 ps at tt and about 75 ps at ss
   * - input 4 um above a 6 um enable, inverter 6/2 um, replica of five stages, seven offset stages
     - bins 40 to 44 ps at tt and 47 to 63 ps at ss, code 2 at zero
   * - input 5 um above a 12 um enable, inverter 8/2.5 um, nine offset stages
     - code 3 at zero at tt and ss; the replica's enables and first input shared one ``inv_4``, whose edge
       came 178 ps after ``both_b``
   * - as above with the replica enables on their own ``inv_8``
     - code 0 up to 91 ps at tt, 104 ps at ss and 57 ps at ff (t1 about 2.1 to 2.5 d0)
   * - as above with eight offset stages (the last form)
     - see below

In the second form, an input that opened as the enable closed joined ``x`` to the discharged node below
it. That took about 0.45 V off ``x``, enough to trip an inverter skewed to 8/1 um, and the stage after
the boundary passed the edge on, 170 ps after ``run`` had fallen. Moving the enable above the input and
precharging the node between them stops the charge sharing, but the enable then switches with its
source rising, and the stage slows by 60%. The inverter is now 8/2.5 um, so it trips well below the
level that the charge sharing leaves.

The last form
-------------

With eight offset stages the thresholds lie as follows. Each threshold is the middle of the two
intervals that bracket it, so it carries half their spacing as its error: 2.4 to 5 ps at t1 and 5 to
13 ps above it. The sweep was 5 ps (tt), 6 to 7 ps (ss) and 4 ps (ff) near t1 and two to four times
coarser above it, so it is not yet the d0/10 sweep of every linear threshold.

.. list-table::
   :header-rows: 1

   * - Corner
     - t1 REF first (ps)
     - t1 FB first (ps)
     - t2, t3, t4 REF first (ps)
     - d0 (ps)
     - t1/d0 REF first
   * - tt
     - 50.6 to 55.4
     - 50.7 to 61.2
     - 95, 130, above 160
     - about 39
     - about 1.37
   * - ss
     - 58.9 to 65.1
     - 52.7 to 65.1
     - 111, 169, above 208
     - about 53
     - about 1.16
   * - ff
     - 23.7 to 27.8
     - 23.7 to 32.5
     - 61, 84, 120
     - about 31
     - about 0.82
   * - ss_cold
     - 65.2 to 72.2
     - 65.0 to 78.4
     - 111, 169
     - about 50
     - about 1.37
   * - ff_hot
     - 48.9 to 56.7
     - 48.9 to 80.7
     - 104
     - about 51, from one bin
     - about 1.0
   * - tt_rc_high
     - 50.6 to 55.4
     - 50.7 to 61.2
     - 95, 130
     - about 39
     - about 1.37

Each side reads 0 below t1 and the code is monotonic at every corner, but t1/d0 runs from 0.82 (ff) to
1.37 (tt), so the stop path still holds about two stage delays of gates (the second-edge NAND and its
``inv_2``, the replica's own ``inv_8``, ``late_b`` and the rise of ``pe_b``) that do not follow d0. The
fix that remains is to make that difference out of chain stages, with the same gates on the start path.

Saturated, then short, at ss
----------------------------

A 9 ns REF-first interval was followed by a REF edge 4.4 d0 early (at 9.80 ns) and a 1 ns interval. The
saturated measurement read 31, but its chain end came 8.67 ns after REF, the capture at 9.26 ns and the
chain reset ended at 10.08 ns. The next REF edge also reached the PFD 77 ps before its reset had let go
(UP and DN fell 0.88 ns after FB), so the PFD never raised UP for it, and the measurement after it read
a 9 ns FB-first interval. The case fails twice over: in the PFD, whose clock-to-output and reset take
0.88 ns at ss against the 0.80 ns between FB and the early REF edge, and in the T2D, whose chain spans
about 150 d0 of 53 ps at ss, so a saturated measurement ends 1.1 ns too late. The 9.5 ns case was not
run.

Why the last form was not kept
------------------------------

Its t1 within 15% of d0 is met at ss only. The saturated-then-short case at ss fails as above. Of the crossings,
ss_cold, ff_hot and tt_rc_high were swept coarsely as above, and tt_rc_low was not run. The linear stage is no longer the
7.6/3.2 um inverter that the reference buffer's dither line replicates, so with its d0 of about 39 ps at
tt the eight dither positions would fall about 0.8 of their nominal in d0 and no longer on eighths of a
bin. Its CAL path was not simulated. For these reasons the T2D of the corners work stays in the circuit
until the stop path is made of chain stages and the dither line replicates the new stage.

Runs: development decks at tt, ss and ff (schematic), run folders below ``build/dev``.
