FB edges lost inside d_cosim in the settling run at tt
======================================================

Run: the loop bench of the CI run on commit f190510 at tt (settling run, reference buffer with
dither, PFD and T2D on transistors, behavioural DCO and divider, logic in ``d_cosim``).

The run stopped at 1.80 µs with ``loop failed: the behavioural divider's FB edge at 1802.8267 ns
never left d_cosim (2 lost)``. The bench compares every FB edge that the behavioural divider dumps
with the cosim output and the FB net, so it named the loss instead of reading the T2D's
saturated code that followed it as a phase error, as the first closed loop did.

Cause: ngspice's ``d_cosim`` runs the co-simulator once a time step has been accepted and posts
its output changes in the next call. When that next time step is rejected, ngspice backs up its
event queue and removes the posted changes, but the co-simulator cannot step back and never
reports them again. A second settling run at tt with the divider moved into Verilog behind the
same bridge, clocked by a netlist oscillator, lost 8 FB edges by 602 ns with a 250 ps step limit,
so the loss follows the step rejections and not the origin of the edge. Any logic output can be
lost the same way, so a lost FB edge was only the visible case.

Fix: the behavioural DCO and divider left ``d_cosim``. The DCO is an XSPICE oscillator whose
control voltage comes from the code lines through the corner's table and an RC for the
current-node pole, and the divider is a one-hot chain of XSPICE flip-flops clocked by it; ngspice
backs up both with a rejected step. Every change of a logic output in the Verilog (dumped to
``cosim.vcd``) is compared with its XSPICE node in the settling run and in the ten-cycle check,
and the run fails with the first change that never arrived. The 80-cycle settling run at tt after
the change lost no output change.
