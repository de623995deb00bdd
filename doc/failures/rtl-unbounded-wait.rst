Top-level testbench hung on a stuck restart
===========================================

With a slip planted in a copy of the sequencer (count taken one cycle late, so the divider saw a zero
count and the sequencer went to FAIL), the pytest run of tests/test_rtl.py never finished. The testbench
waited for RESTART to fall in an unbounded loop, and RESTART stays high in FAIL.

Every wait in tests/cases/rtl/tb_ctrl.sv is now bounded by a cycle count, and the testbench stops with
``$fatal`` after 4,000 reference cycles, so a stuck sequence fails its test instead of hanging.
