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

Stop path of chain stages
-------------------------

This attempt takes the stop path's excess out of chain stages, as the last form's note asked. Both edges
leave the edge select through the same kind of gate, each loaded by one ``inv_4``: a NOR of the two
edges for the first edge and a split series stack for the second. The first edge then passes one chain
stage (the start stage) and the second edge five (the replica), each first stage enabled and precharged
by its own input. The error pulse is set by the start stage's output and reset by the precharged node of
the last replica stage, which falls as that stage fires, so the second-edge NAND and its ``inv_2``, the
replica's ``inv_8``, ``late_b`` and the rise of ``pe_b`` as a separate stage are gone from the
difference. The replica stages after the first are enabled by a copy of the first-edge gate through an
``inv_8``, so they are on before the second edge arrives. The chain has five offset stages instead of
eight. A load on the fourth replica stage sets t1, and the enable taper and the pulse former were sized
so that their rise and fall delays cancel over corners. Each form was run in the development deck of the
last form, one interval a slot of 5 ns (6 ns at ss), the code read at the end of the slot.

.. list-table::
   :header-rows: 1

   * - Form
     - Result
   * - six replica stages, edge gates of 1.6 and 2 um, a dummy load on the first-edge gate to match the
       replica enable driver on the second
     - code 1 from 0 to 60 ps and 2 at 75 ps at tt (t1 below zero); the first edge took 300 ps from UP to
       the start stage, and the start came up to 27 ps earlier for intervals under 70 ps
   * - five replica stages, no load and a load of 2 um2
     - t1 between 70 and 80 ps, and between 50 and 60 ps, at tt (d0 36 ps)
   * - edge select ``a221o_4``, edge gates of 4 um, six replica stages
     - code 1 at zero at tt and ss, t2 near 52 ps (tt) and 57 ps (ss); the start still moved 11 ps (tt)
       and 25 ps (ss) over intervals of 0 to 70 ps
   * - replica enables from their own copy of the second-edge gate, 2 um
     - the enable reached the second replica stage after its input did, which fired on its enable, and
       the stop came 35 ps late; code 1 from 10 ps
   * - that copy at 6 um, five replica stages, load of 3 um2
     - t1 between 30 and 35 ps at tt, 42 and 48 ps at ss (about 0.94 d0), and below zero at ff, where t2
       lay between 40 and 45 ps
   * - replica enables from a copy of the first-edge gate, edge gates of 3 um, load of 4 um2
     - t1 between 35 and 40 ps at tt and between 15 and 20 ps at ff (about 0.65 d0)
   * - a 3 um NMOS with its gate at VDD under each edge gate, to limit what the other edge adds
     - the pulse near zero interval stayed 25 ps wider than the line at tt
   * - enable taper 13/4, 38/16 and 128/64 um, pulse former PMOS 8 um and NMOS 3.5 um (the form below)
     - t1 between 35 and 40 ps at tt and between 20 and 25 ps at ff (about 0.85 d0) with a load of 4 um2

Two effects set what is left. Near zero interval the pulse is wider than the straight line through the
rest of the curve, by 20 to 25 ps at tt, because the second edge speeds the first-edge NOR (both of its
NMOS conduct) and two inputs that rise together slow the second-edge stack. The widening fades out over
about 40 ps of interval, which is about one d0 at tt and one and a half at ff, so it reaches the first
threshold at ff. The second is the part of the two paths that is not made of chain stages. Measured edge
to edge in one slot of 60 ps REF first (form with a load of 4 um2), the replica follows d0 within 0.05 d0
(4.23, 4.29 and 4.19 d0 at tt, ff and ss), while the rest does not:

.. list-table::
   :header-rows: 1

   * - Stop minus start (ps)
     - tt
     - ff
     - ss
   * - second edge through the edge select (most likely the Miller load of the stack)
     - 6.7
     - 6.7
     - 8.4
   * - edge gates, their inverters and the first stage of each path
     - -3.9
     - -4.1
     - -3.4
   * - pulse former and enable taper, before its resizing
     - 4.9
     - 7.8
     - -0.9
   * - chain stage d0 (ps)
     - 36.5
     - 26.4
     - 47.0

The table is of the form with replica enables from the first-edge copy and a load of 4 um2, before the
taper was resized. The resizing brought the pulse former and taper to 0.8 ps at tt and 3.3 ps at ff, so
in the form below the parts that are not chain stages add 3.9 ps (0.11 d0) to the pulse at tt and 6.2 ps
(0.23 d0) at ff. The fixed 6.7 ps of the second edge is most of it. With the widening near zero, this is
the spread that remains.

The form with a load of 3.5 um2 was measured directly at tt, ss and ff, every threshold from 1 to 8 each
way bracketed to at most d0/10 (coarse intervals d0/2 apart, then halved):

.. list-table::
   :header-rows: 1

   * - Corner
     - d0 (ps)
     - t1 REF first
     - t1 FB first
     - bins REF first (d0)
     - bins FB first (d0)
     - widest bracket
   * - tt
     - 37.0
     - 40.5 ps, 1.09 d0
     - 43.5 ps, 1.18 d0
     - 0.97 to 1.05
     - 0.89 to 1.05
     - 3.0 ps
   * - ss
     - 47.7 and 47.4
     - 53.6 ps, 1.12 d0
     - 56.4 ps, 1.19 d0
     - 0.98 to 1.09
     - 0.93 to 1.04
     - 2.8 ps
   * - ff
     - 27.2
     - 24.2 ps, 0.89 d0
     - 27.3 ps, 1.00 d0
     - 0.92 to 1.09
     - 0.92 to 1.03
     - 1.6 ps

Each side reads 0 below t1 and the code is monotonic at every corner. Every linear bin lies between 0.89
and 1.09 d0, the odd and the even stages alike (the narrowest bin, 0.89 d0 at tt FB first, is an even
stage, and the widest, 1.09 d0, an even one at ss and at ff), and d0 is at most 47.7 ps. t1
lies within 15% of d0 REF first at every corner and FB first at ff, but FB first it is 1.18 d0 at tt and
1.19 d0 at ss. The FB-first threshold lies 3 ps above the REF-first one at every corner, a difference
that this work did not trace. The spread of t1 over the corners and both sides, 0.89 to 1.19 d0, is as
wide as the window, so a load that moves every t1 down by 0.04 d0 would put both ends on its edges and
leave no margin.

The form was then run with two stray stages removed (see below) for the saturated case at ss: a 9 ns
REF-first interval, the next REF edge 209 ps (4.4 d0) early, and a 1 ns interval. Times are from the
first REF edge at its source.

.. list-table::
   :header-rows: 1

   * - Event
     - Time (ns)
   * - chain end
     - 7.83
   * - freeze (``run`` falls)
     - 8.47
   * - write window
     - 8.57 to 9.11
   * - chain reset begins
     - 9.56
   * - FB edge at the PFD, UP and DN fall
     - 9.12, 10.00
   * - early REF edge at the PFD
     - 9.91
   * - edges low at the T2D, start stage cleared
     - 10.38, 10.92

The saturated measurement read 31 and now ends at the chain end, 1.2 ns earlier than in the last form.
The next REF edge still reached the PFD 89 ps before its reset let go (UP and DN fell 0.88 ns after FB,
against 0.79 ns between FB and the early REF edge), so the PFD never raised UP for it, and the T2D read
31 for the slot after. The T2D would also have been too late on its own: its start stage was cleared
only at 10.92 ns and the re-arm needs the replica cleared too, while the next UP would have come near
10.25 ns. The 9.5 ns case was not run.

With the stray stages removed, CAL at tt with CKV at 600 MHz read 22, one DCO period of 1.667 ns over a
d0 of 37 ps, so the CAL path counts. It was not run at ss or ff.

The control around the chain is also too slow for the saturated case. At tt the chain reset began 1.2 ns
after the freeze (the write window opened 0.45 ns after ``done`` and closed 0.35 ns later, and the reset
followed 0.3 ns after that), and the chain was armed again 4.2 ns after the first edge's source, 5.6 ns
at ss, of which about 0.5 ns was the reset monitor and the rest the edges clearing through the edge
gates, the start stage and the replica. At ss the measurement slot had to be lengthened to 6 ns for that
reason. The first measurement of every run at ss read 31, which came from the stray stage on the
chain-end net described below (without it the first measurement read as expected), and those points were
left out of the thresholds. At tt and ff the first measurement of a run started 5 to 7 ps later than the
same interval did later in the run.

Without the stray stages and with a load of 3.75 um2, the FB-first t1 alone was swept once more, in
steps of 1.5 ps at tt and 2 ps at ss: it lies between 38.0 and 39.5 ps at tt (about 1.05 d0) and between
53.5 and 55.5 ps at ss (about 1.15 d0). The same netlist found no operating point at ff (the transient's
operating point failed with too small a time step), so ff was not run, and no other threshold of it was
measured.

Why this form was not kept
~~~~~~~~~~~~~~~~~~~~~~~~~~

Its FB-first t1 is 1.18 d0 at tt and 1.19 d0 at ss, outside 15% of d0, and the spread of t1 over the
corners and both sides leaves no margin for any trim. The saturated case at ss fails in the PFD and would
fail in the T2D's re-arm. The thresholds were measured with two stray copies of the delay stage in the
netlist, one on the chain-end net and one on ``cal_go``, each adding an enable of 12 um to ``run`` (about
2.5% of its load); they also stopped CAL and the chain end, and were removed for the saturated case and
CAL only. The crossings and the T2D bench were not run. The linear stage is still the domino stage of
the last form, not the 7.6/3.2 um inverter that the reference buffer's dither line replicates. The
fix that remains is to give the first-edge gate and the second-edge stack their own buffered copies of
the two edges, so that each path's edge carries its own gate's Miller load and the edges are sharp
enough for the widening near zero to end well inside the first bin at ff, to find the 3 ps between the
two sides, and to bring the capture, reset and re-arm within about 1.3 ns of the chain end at ss, with a
PFD reset shorter than 0.79 ns there.

Runs: development decks at tt, ss and ff (schematic). The forms in ``build/dev/f1a_tt`` to
``build/dev/f9a_ff``; the thresholds of the last one in ``build/dev/f9b_tt_ref_c``, ``build/dev/f9b_tt_ref_f``,
``build/dev/f9b_ss_ref_b1`` to ``build/dev/f9b_ss_ref_b3``, ``build/dev/f9b_ss_ref_t1``,
``build/dev/f9b_ff_ref_c`` and ``build/dev/f9b_ff_ref_b1`` to ``build/dev/f9b_ff_ref_b3`` and their ``fb``
twins; the saturated case in ``build/dev/f9e_sat_ss``; CAL in ``build/dev/f9e_cal_tt``. The netlist is
``build/dev/f9b.sp``, ``build/dev/f9e.sp`` without the stray stages and ``build/dev/f9f.sp`` with the load
of 3.75 um2 (runs ``build/dev/f9f_tt_fb_t1``, ``build/dev/f9f_ss_fb_t1`` and ``build/dev/f9f_ff_ref_t1``).
