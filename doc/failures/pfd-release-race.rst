PFD release races the reference edge at ss
==========================================

In the CI run on commit 5e9cd20 the ten-cycle check at ss gave check_correction_ok 0 and
check_lock_held 0, while tt and ff passed. After the release the fine code went from 497 up to 953,
the DCO from 607 to 639 MHz, and the FB − REF error ran from −1.3 ns past −4.3 ns and wrapped.

Cause
-----

The logic drops RESTART just after a rising reference edge, and the PFD left its reset as soon as
RESTART fell. The reference edge at the PFD comes through the reference buffer and its dither delay, so
the same edge reaches the PFD either just before or just after the release. At tt it came 7 ps after
RESTART fell and was lost inside the reset; at ss it came 86 ps after and set UP. With the divider
still counting to its first FB edge, UP stayed high for 8.7 ns, the T2D read a saturated REF-first
interval (code 31, sign REF first), and every later FB edge was paired with the reference edge before
its own. The loop drove the DCO faster, the wrong way, until the check's steps threw the pairing out.
The logic already drops the two samples after the release, but that does not mend a pairing that
stays one cycle off.

Fix
---

``rodac_pfd`` now leaves its reset on the falling reference edge after RESTART falls: a falling-edge
kit flip-flop (``dfbbn``), cleared by RESTART, gates the reset, and a second one on FB keeps the two
inputs' loads equal. The reference edge that comes with the release is then always inside the reset,
about 5 ns before it ends, and the next one is the first measured. The T2D bench gives the PFD a
RESTART pulse and a reference pulse at 3 ns before its first slot, whose falling edge releases it.

The check alone at ss on the new PFD, with the lock code of the CI run (band 6, fine 497, GAIN 38),
then gave a first error of −151 ps, the fine code moving down from 497, a late step of −1,326 ps with
the CKV period 17.0 ps longer after the latency, an early step of +2,407 ps with the period 30.0 ps
shorter, correction_ok 1 and LOCK held to the end (schematic, development run ``build/dev/check_only/ss``,
judged with the bench's own verdict code outside the bench). Its count verdict was not judged there, as
that run had no T2D transfer.
