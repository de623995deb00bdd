T2D with kit latches and flip-flops is too slow to simulate
===========================================================

The first complete T2D used a kit latch (``dlxtn_1``) to freeze each stage and a kit flip-flop
(``dfxtp_1``, ``dfxbp_1`` on inverted stages) as its output register. It worked, but the block had about
1,700 devices. A bench deck spent 96 s in subcircuit expansion before the transient, and each 10 ns
measurement took about 11 s of CPU.

Cause
-----

Every SKY130 MOSFET is a subcircuit that carries its own model bins, so each device instance costs about
45 ms to expand, and the per-step cost grows with the device count.

Fix
---

Each stage has a clocked-inverter snapshot (four devices, closed by the global freeze phases) and an
output register made of a clocked inverter, an output inverter and a clocked keeper (eight devices, ten
on stages that need the other polarity). The block is now about 800 devices and a deck loads in about
35 s.

Run: a development run of the T2D bench with the first version (schematic, tt).
