Phase step charging the integrator after a preset start
=======================================================

In the preset path the loop is closed from a known code at the moment RESTART is released, so the first
samples carry a phase error of up to one CKV period from the divider restart. The integral path took that
error in full, and its slow mode (G * Ki = 0.00255 a cycle) then held the error above 2 LSB for
microseconds. This showed in the closed-loop run with behavioural blocks at M = 6.

For the first PHASE_CYCLES = 32 valid samples after closing the loop from a preset code, the integral
accumulator now keeps preset << 16 while the proportional path acts, so
fine = clamp(((integ >> 5) + KP_q * E_q + 1024) >>> 11, 0, 1023). The full PI filter runs from the next
sample. The lock counter counts during this phase. The ACQUIRE path, which is not closed from a preset,
runs the PI filter from its first sample. The count is kept in rodac_seq and decremented on every live
sample as it enters the error stage, held or not, since the product of a sample is formed there, and the
constant is written into the RTL package by rtl/gen_tables.py.

tests/test_rtl.py::test_preset_sequence replays the trace with the integral path frozen for 32 samples and
also checks that a replay without the freeze does not fit.
