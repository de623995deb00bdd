Datapath setup timing at the slow Liberty corner
================================================

The first pipelined datapath registered the T2D code at edge k+1 and the signed error, LUT value
plus the dither step, at k+2, and formed the fine code in one cycle from
(integ + ki e) / 2^5 + kp e with two 16 x 12 products and two clamped sums. Timed by
flow/timing_estimate.py at sky130_fd_sc_hd__ss_100C_1v60 with a 5% derate and 100 MHz, the second
stage took 31.1 ns (about 55 cell levels) and the first stage 16.4 ns, against 9.65 ns. The 31-bit
popcount of the encoder alone was about 8 ns, and each fa_1 level of a product about 1.1 ns.

Cause
-----

The split between the LUT and the multiply left almost all of the work in the second stage, and
at this corner two products, two carry-propagate sums and the clamps and DAC decode do not fit one
cycle. The popcount tree of the encoder did not fit the first stage either.

Fix
---

The arithmetic was kept and rearranged, so the fine code is still the model's:

- The fine code is (integ + (ki + 32 kp) e + 2^15) >> 16, one product with static gains, taken
  from the unclamped sum. The accumulator saturates on its own.
- The encoder takes the highest stage set after a three-stage majority, which removes single
  bubbles, in place of the popcount.
- The table gives the radix-8 Booth digits of the signed table value (sign folded in), and the
  first stage forms the partial products of the gain and its static triple, adds the dither row
  and the negation corrections, and reduces them to two carry-save rows. The second stage adds the
  accumulator, propagates the carry and decodes the DAC lines.
- The lock window uses the table magnitude and a table of 80 times it with the dither step, so no
  signed sum lies before the comparisons.
- The freeze of the integral path is a tag of the sample in the first stage.
- The normalization operands (K_N X, alpha_M M C) are registered in steps while band, fine, M and
  the count hold still, and the division starts two cycles later. The Ki accumulation trails the
  quotient bits by a cycle. The division takes 18 cycles and the loop closes one cycle after it.

The estimate itself first ran Yosys synth with its own generic ABC pass ahead of the Liberty
mapping, which turned every adder into a ripple of full adder cells. It now runs
`synth -noabc` as the stock flow does.

Results of flow/timing_estimate.py after the fix (before placement, reset net not buffered):

================================  ======================  =======================
Figure                            stock adder cells       adders left to ABC
================================  ======================  =======================
worst setup slack (ns)            -2.66                   0.79
worst setup path levels           18                      17
DAC path setup slack (ns)         1.34                    0.79
DAC path levels                   15                      17
cells                             7341                    8744
area (um2)                        69800                   69600
================================  ======================  =======================

With the stock adder cells the worst path ends in the first stage, where a nand3_1 and an fa_1
each take about 2 ns on a weak drive, which the flow's sizing repair is expected to remove.
