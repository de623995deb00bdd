Outputs unknown at time zero in reset
=====================================

With RST_N driven low from the first instant and no clock yet, every output of rodac_ctrl was X in
Icarus (tests/cases/rtl/tb_ctrl.sv, scenario reset, first form). The reset synchronizer flops are cleared
by a falling edge of RST_N, and a signal that starts at 0 has no falling edge, so nothing happened until
the first CKREF edge.

The logic is left as it is, since real flops behave the same way. The reset test drives RST_N from X to 0,
which is a falling edge, and requires every output to be known before any clock edge. In ``d_cosim`` the
outputs are known from the first CKREF edge or the first falling edge of RST_N, whichever comes first.
