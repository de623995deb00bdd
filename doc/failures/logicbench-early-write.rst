Register writes lost just after reset release
=============================================

In the first run of the Verilator logic bench (``build/logicbench/rodac_logicbench cases
tests/cases/logic``) every case missed with neither LOCK nor cal_fail: the sequencer stayed in IDLE.
The bench wrote DIV and CTRL on the first two reference edges after RST_N rose, and the logic's own
reset synchronizer holds the register block in reset for those two edges, so both writes were dropped.

The logic is right as it is, since RST_N is released synchronously through two flip-flops. The bench
now waits three reference edges after the release before its first register access, and the cold-start
lock time is counted from the release, so the wait is part of it. A host must do the same.
