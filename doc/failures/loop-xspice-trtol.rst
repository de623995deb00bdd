Closed-loop decks an order of magnitude too slow
================================================

The first closed loop with behavioural blocks took about 2.4 s of CPU per simulated nanosecond,
so a 2 µs run would have taken over an hour with no transistor block in the loop.

Cause: three settings together. ngspice lowers ``trtol`` from 7 to 1 for the whole circuit when
an XSPICE device is present; the transient step ceiling was 2 ps; and every kit buffer at the
logic boundary (143 of them) was evaluated at every step although most of them do not switch.

Fix: ``set xtrtol=7`` in the control block keeps the default truncation tolerance, the step
ceiling is 25 ps with the transistor ring and 100 ps with the behavioural one (edges still get
their own steps), and ``bypass=1`` skips devices whose terminals have not moved. A 50 ns test of
140 kit buffers went from 39 s to 10 s of analysis time. The DCO tuning bench keeps no
``bypass`` and five periods of start-up before it counts: with both changed at once, band 2 read
417 MHz at code 0 and 349 MHz at code 512, which is not its curve.
