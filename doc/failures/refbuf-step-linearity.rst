Dither steps unequal when loads share a node
============================================

With the LSB load (one unit) and the MSB load (two units) on the same two nodes, the three steps at tt
were 5.09, 5.23 and 5.32 ps, and after the control bypass 8.89, 8.75 and 8.67 ps, a spread of up to 4.5%
that moved with the corner (the MSB gave 1.91 times the LSB at ss and 1.96 times at ff).

Cause
-----

Two effects. Without a bypass, the channel charge of a load flows through the kit inverter that drives
its control, so a load's effective capacitance depends on the edge rate and the steps grow faster than
the load. With the bypass, a node's delay grows less than linearly with its own load, so the second unit
on a node adds less than the first, and by an amount that changes with the corner.

Fix
---

Every control is bypassed beside its load by a MOS capacitor of over ten times the load's channel area.
Every loaded node carries exactly one unit: the LSB loads two nodes and the MSB four, one rising and one
falling node in each pair, with a plain stage before the first and after the last loaded node. The
three steps then lie within 0.8% of each other at tt and ff and within 2% at ss.

Run: dither bench, development runs at tt, ss and ff (schematic).
