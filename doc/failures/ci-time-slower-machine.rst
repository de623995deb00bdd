CI stopped on a slower machine: the loop bench at tt past its 110 minutes
=========================================================================

What failed
-----------

The CI run of the last stop (commit b0fd0f7, on the machine that lands a stop) ended after 7,125 s
with SIGNOFF FAIL rodac: at tt the loop bench had not finished after its 110 minutes, so power and
every loop row at tt had no value. The same benches had passed in 88.4 minutes on this machine (CI
run on 58d0fcb, 8 cores), so that machine ran the whole CI about 1.35 times slower.

Cause
-----

CI is bound by its CPU: 646 CPU-minutes of user time in the 88.4 minutes of the run on 58d0fcb, about
7.3 of the 8 cores busy throughout. The loop bench's settling run, about 63 CPU-minutes at tt, is its
longest chain, and it shared the cores at one priority with every run but the ring cold start, up to about twenty
ngspice processes at once. The CPU of one run also grows with the machine's load: the T2D transfer's
first pass of 19 measurements on one session took 288 s of CPU alone and 354 s beside four other such
runs (development runs at tt on 242e92b, ``build/dev/prof``). The same run also takes more CPU on some
days than on others: in the stopped CI run on 9b6e357 (below) the T2D bench of ``rodac_t2d.toml``
at tt took 2,690 s and the loop bench's lock point and T2D transfer at tt 2,524 s, against 1,865 and
1,959 s in the CI run on 58d0fcb, with the same decks.

Fix
---

- The settling run lasts 280 cycles instead of 300: the step at cycle 150, then 1.25 times the model's
  settling instead of 1.5 times, up to 768 ns, and 34 cycles. 1.25 times is the slowest transistor
  settling that model_settling passes (an error of 20% of the transistor's figure); the bench still
  fails when the model needs more cycles, and when fewer than 32 settled cycles follow the transistor
  loop's own settling.

No circuit, deck, logic, model or limit changed.

What was tried and not kept
---------------------------

- The whole blocks bench 10 lower in priority, its simulators with it (commit 9b6e357), so that the
  loop benches' settling runs would take the cores first. In a CI run on it here the loop benches'
  transfers and settling runs and the T2D benches of ``rodac_t2d.toml``, twelve runs at the normal
  priority, left the blocks benches about a tenth of a core a run: 49 minutes in they had only just
  finished their DCO part, and the rest of their chain (T2D transfer, dither, dividers, noise, lock
  rows) would have ended well after the loop benches, as in the CI run on 2c7d3c5. The run was
  stopped and the change reverted (5670c84); only the ring's cold start gives way, as before.

- Device bypass in the T2D deck (``.option bypass=1``). On the first pass at tt it cut the CPU by
  22% with equal codes and intervals within 0.77 ps. Over the whole transfer at tt (development
  runs of the T2D bench, transfer only, on two sessions each beside ten other sessions,
  ``build/dev/base/tt`` against ``build/dev/bp/tt``, schematic) it cut the CPU from 2,895 to 2,178 s, but moved the REF-first first threshold from 35.05 to 37.48 ps (1.14 to
  1.22 d0), so the stage 2 bin read 0.70 d0 where it reads 0.78 without bypass, outside 0.75 to
  1.25. The deck keeps its solver settings (failure note on the T2D solver tolerance).
- Ten spice3 gmin steps (``gminsteps=10``) for the check's operating point, which with every DCO
  node held by ``.ic`` costs about 0.8 s an iteration against 0.013 s a transient iteration. On a
  deck of the operating point alone at tt (band 8, code 437) it took 373 iterations and 105 s of
  load time against 2,620 iterations and 2,084 s with ngspice's dynamic gmin stepping. In the whole
  check at ff (band 4, code 117, development run ``build/dev/chk/ff/gs``) spice3 gmin stepping
  failed, then source stepping, and the transient's operating point failed, so the check keeps
  dynamic gmin stepping.
- The Sparse 1.3 solver in place of KLU for the same deck of the operating point alone at tt: it had
  not finished after 10 minutes of CPU alone and was stopped.

Result
------

CI run on 5670c84 here (clean clone, empty HOME, 8 cores, nothing else running), on a day when the
machine ran about as slowly as the one that lands a stop (the T2D bench of ``rodac_t2d.toml`` took
2,344, 2,200 and 2,931 s of CPU at tt, ss and ff against 1,865, 1,662 and 2,138 in the run on
58d0fcb): ``.ci/run`` passed in 106.9 minutes (6,416 s) with 781 CPU-minutes of user time, SIGNOFF
OPEN on both configurations with every failed row in ``signoff/pending``. The loop benches ended 93
to 106 minutes after the start of CI, with settling runs of 4,471, 3,937 and 4,645 s of CPU; the
blocks benches ended 99 to 101 minutes in, after ring cold starts of 1,250, 1,215 and 1,290 s; the
T2D benches of ``rodac_t2d.toml`` 37 to 48 minutes in. The loop rows held at every corner (below and
``doc/loop.rst``).

What remains
------------

The cpu-budget row of ``signoff/pending``: the whole CI stays near three times the architecture's 230
CPU-minutes, so its time on a slower machine or on 2 cores is not held by these changes.
