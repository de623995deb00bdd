Unpowered core in the first transistor check
============================================

The first ten-cycle run of the whole analog core (``rodac_top``) drew 0.6 nA from the supply: the
kit buffers at the logic boundary held their outputs at 0 V with their inputs at 1.8 V, and the
reference buffer did not switch.

Cause: ``rodac_top`` had 101 ports, with VDD and VSS last. ngspice drops subcircuit ports past the
hundredth without an error, so VDD and VSS inside the top were left unconnected. A test subcircuit
with one buffer behaves correctly with 99 ports and fails with 101.

Fix: the supplies are the first ports and CKV is probed inside the top, which leaves 100 ports;
``tests/test_closedloop.py`` holds the count to 100.
