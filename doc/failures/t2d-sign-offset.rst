T2D thresholds differ between UP-first and DN-first
===================================================

With kit ``or2_1`` and ``and2_1`` cells making the start (first edge) and stop (second edge), the codes
for the same interval differed by one stage between the two signs (at 20 ps, UP first gave 1 and DN
first gave 2), an offset of about 30 ps.

Cause
-----

The two inputs of a kit two-input gate sit at different places in the series stack and have different
delays. An UP-first measurement starts through one input and stops through the other, and a DN-first
measurement uses the opposite pair.

Fix
---

The first-edge and second-edge gates are custom NOR2 and NAND2 gates whose series stacks are split into
both input orders, followed by kit inverters. The bench also measures the interval at the PFD pins
(CKREF and FB at half supply), because the T2D's own flip-flops load CKREF more than FB.

Run: a development run of the T2D bench (schematic, tt).
