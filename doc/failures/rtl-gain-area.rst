Normalization arithmetic larger than the filter
===============================================

The first normalization block formed KN * X_q, alpha_M * M * C_q and KP_q * 983 with combinational
multipliers feeding a one-bit-a-cycle divider. Mapped by Yosys and ABC to sky130_fd_sc_hd (typical
Liberty) it took 2,165 cells, more than the PI filter, for arithmetic that runs once a lock.

Both products are now formed most significant bit first over 16 cycles in the divider's own registers,
and KI_q is accumulated from the quotient bits while they are produced. The block is 1,030 cells and takes
34 cycles from start to done, so normalization lasts 41 reference cycles (0.41 us) instead of 25. The
results are unchanged: tests/test_rtl.py::test_gain_division passes on both versions, and a gate-level
run of the Yosys netlist gives the same output as the RTL.
