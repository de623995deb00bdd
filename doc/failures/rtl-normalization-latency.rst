Normalization too slow for the preset path
==========================================

The serial gain block (see rtl-gain-area.rst) formed both products over 16 cycles before a 16-step
division, so normalization took 41 reference cycles. In the closed-loop run with behavioural blocks at
M = 6, the preset path then released RESTART too late to reach lock well before 1.3 us after reset release.

The numerator KN * X_q is now a constant shift-and-add and alpha_M * M * C_q a 12 x 11 multiplier (alpha_M * M
comes from a five-entry table), both loaded on the start cycle. Saturation is decided on the first
division step from the upper half of the numerator, and the 16 quotient bits follow, one a cycle. The
block takes 17 cycles from start to done and normalization lasts 24 reference cycles. KI_q is still
accumulated from the quotient bits.

The block grew from 1,121 to 1,852 cells in Yosys generic synthesis (1,601 cells mapped to
sky130_fd_sc_hd with ABC, typical Liberty). tests/test_rtl.py::test_gain_division passes with two added
vectors, one with a 16-bit quotient (65,300) and one that saturates at the boundary (65,535), and checks the
17-cycle bound.

The operands were later registered in steps to meet setup timing at the slow corner, and the division
now takes 18 cycles (see rtl-datapath-timing.rst).
