Unknown-output check always set in Icarus
=========================================

The top-level testbench (tests/cases/rtl/tb_ctrl.sv, scenario reset) flagged an unknown output on every
cycle, although every output printed as 0 or 1. In Icarus 13, ``$isunknown`` of a concatenation returns 1
whatever the operand bits are, and only a single variable as operand gives the right answer, as a
four-line module comparing both forms showed.

The testbench now reduces the concatenated outputs with ``^`` and compares the result with ``1'bx``
using ``===``. Any X or Z bit makes the reduction X.
