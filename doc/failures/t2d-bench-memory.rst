T2D bench sessions ran out of memory side by side
=================================================

In the CI run on commit 3a46faa the T2D bench of ``signoff/rodac_t2d.toml`` at ss stopped in its third
pass with "ngspice ended in the session": the kernel had killed its ngspice process for want of memory.
Nine T2D sessions ran side by side (the T2D bench and the T2D transfers of the blocks and loop benches,
at three corners), with two development runs of the loop bench beside them, and each session held 3.1
to 3.5 GB.

Cause
-----

The session loads the deck once and reruns the transient for each pass. ngspice keeps every plot of
the session, and each plot held every node of the PFD, the T2D and their buffers, so a session grew by
about a gigabyte a pass.

Fix
---

The deck saves only the vectors that the passes read (the supply, the PFD's inputs and outputs and the
T2D's outputs), and each pass frees its plot after writing its file. A development session at tt then
stayed at 1.09 GB over two passes, the size of the loaded deck.
