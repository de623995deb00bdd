T2D chain reset starts before the capture
=========================================

With the chain reset taken from the end of the capture window (``cap_late``), the reset gates ``en`` fell
77 ps before the write pulse ``cap_p`` had fallen at tt, so the chain was already being cleared while the
output registers were still open.

Cause
-----

``cap_late`` reaches ``en`` through a ``buf_4`` and an ``inv_8``, while it closes the write pulse through
``and2b_1`` and a ``buf_8`` that drives all 32 registers. The second path is the slower one.

Fix
---

The chain reset is taken from ``cap_late`` and the inverse of ``cap_p`` in an ``and2b_4``, so the reset
cannot begin until the write pulse has closed. The bench measures the reset against the capture in every
slot and fails if it comes first.

Run: development deck of the T2D bench at tt (schematic), run folder ``build/dev/t2d/try``.
