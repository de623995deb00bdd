T2D stage too slow with a gated first inverter
==============================================

The first delay stage was a NAND2 (input and enable) followed by an inverter, so the enable could reset
every stage at once. With a kit latch on each output the stage took 108 ps at tt, and about 55 ps even
with the devices three times wider, against the 40 ps wanted for d0.

Cause
-----

Two gates a stage, one of them with a series stack, and the latch and wire load on each output.

Fix
---

Each stage is a single inverter, so odd nodes fall and even nodes rise as the edge passes. The pull-downs
of the odd stages share one footer and the pull-ups of the even stages share one header, both switched by
the reset. A separate small device pulls each node to its reset level while the footer and header are
off, so nothing fights during the reset and the chain carries no series device. With 1.9/0.8 um
inverters and the snapshot load, d0 is 42 ps at tt.

Run: development decks of one stage and of two stages (schematic, tt).
