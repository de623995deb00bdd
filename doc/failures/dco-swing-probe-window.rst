Swing probe window too short at ff
==================================

Run: the blocks bench of the CI run on commit 206fc5b at ff (band 4, code 121), schematic.

The bench stopped with ``swing probe: swing_tb_down is missing or not positive``, so the model
rows were not taken at ff. The swing probe times eight DCO periods between the sixth and the
fourteenth rising crossing in a 24 ns transient for each sign of its 60 nA probe current. With the
probe drawing current out of the swing reference, the ring at ff reached its sixth crossing only
at 10.0 ns, and the fourteenth fell after the end of the run.

Fix: both probe transients run 32 ns. A development run of ``benches/ring_noise.py`` at ff on the
same code then gave a swing gain of −0.59 and −85.7 dBc/Hz at 1 MHz, in 155 CPU seconds.
