One Icarus simulation per ngspice process
=========================================

The first deck with the logic and the behavioural DCO and T2D as three ``d_cosim`` instances ran,
but two of them printed "This VVP simulation has already run and can not be reused" on every call
and held their outputs.

Cause: ngspice's Icarus bridge drives ``libvvp``, which holds a single simulation for the whole
process. In addition, each port of the top module crosses the bridge as one 32-bit value, so wider
ports lose bits.

Fix: every closed-loop deck has one ``d_cosim`` instance. ``benches/closedloop.py`` writes a top
module for the run that places the logic and any behavioural block behind one input vector and one
output vector, cut into ports of at most 32 bits, most significant first.
