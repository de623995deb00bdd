Closed-loop runs
================

The closed loop at M = 6 (600 MHz DCO) is run by ``benches/loop.py``. Each figure that a run
prints is followed by a comment line that names the run that made it. ``make loop`` runs the
bench through ``signoff sim signoff/rodac.toml loop`` at one corner (``CORNER=tt`` by default),
so it simulates the very header, cell netlist and script that CI simulates. Its run folder is
``build/dev/loop/<corner>``, and the bench's progress is written to ``command.log`` in the
corner's folder below it. A run that cannot finish prints ``loop failed:`` with the reason and
exits with status 1.

The whole closed loop on transistors takes about 1 hour 40 minutes of CPU a corner, so bench
``loop`` uses the two-run form of the specification: a settling run with a behavioural DCO and
divider, and ten reference cycles with every analog block on transistors.

Top level
---------

``circuits/rodac_top.sp`` is the IP: every analog block, the logic in ``d_cosim`` and the kit
buffers at the logic boundary. Its ports are the IP's pins.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V ±5%
   * - REF_IN
     - in
     - 100 MHz reference
   * - RST_N
     - in
     - reset of the logic and the T2D
   * - REG_ADDR0 to REG_ADDR3, REG_WDATA0 to REG_WDATA7, REG_WE
     - in
     - register write, sampled on CKREF
   * - REG_RDATA0 to REG_RDATA7
     - out
     - register read
   * - CKOUT, CKADC
     - out
     - DCO/2 and CKOUT/L, each buffered for 200 fF
   * - LOCK
     - out
     - lock detect

The logic runs from ``rodac_ctrl.vvp`` in the simulator's working folder, built by Icarus from
``rtl/`` and the port wrapper that ``benches/closedloop.py`` writes (``bench_wrapper``), because
the Icarus bridge of ``d_cosim`` takes at most 32 bits a port. Every bridge drives or is loaded by
a kit ``buf_2``. Nets between blocks carry wire loads estimated at 0.15 fF/µm from a floorplan with
the logic beside the analog core: 100 µm from the logic to the DAC and the T2D (15 fF), 120 µm to
the dividers (18 fF), 80 µm of CKV (12 fF), 40 µm of FB and 20 µm of UP and DN.

Settling run
------------

The reference buffer, PFD and T2D are on transistors and the logic is in ``d_cosim``. The DCO and
divide-by-M are behavioural and sit in the netlist as XSPICE models, not in ``d_cosim``. The DCO
reads the band and fine code off the logic's code lines, looks it up in the table that the lock
point measured on the DCO transistors at this corner (piecewise linear between the table's codes;
a band the lock point did not measure takes the row of the nearest one), passes it through an RC
at the current-node pole from the fine-code step, and drives an XSPICE oscillator. The
divide-by-M is a one-hot chain of XSPICE flip-flops clocked by that oscillator: held at the preload
(−1) while RESTART is high, its first FB edge comes M − preload CKV edges after the release. The
preload is a constant of the bench, not yet taken from the divider bench. The T2D's CKV pin sees
the oscillator only from a CAL request to the third reference edge after CAL falls, the only
window in which the T2D uses it; the ten-cycle check runs CKV without a gap. ngspice can drop a
``d_cosim`` output posted in a time step that it then rejects (see the failure note on lost FB
edges), so every change of a logic output in the Verilog (dumped to ``cosim.vcd``) is compared
with its node, and the run fails on the first one that never arrived.

The logic runs its preset path: DIV, BAND, FINE, TEST (preset start) and CTRL (enable) are
written, normalization runs at the preset code, RESTART is released, and the PI filter takes over.
REF is delayed by 0.6 ns at REF edge 160 and the run lasts 235 reference cycles, with steps of at
most 250 ps and the KLU solver.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - lock_error_ps
     - largest |FB − REF| over the last 32 reference cycles
   * - lock_detected
     - 1 when LOCK rose at least 16 cycles before the step and never fell afterwards
   * - settle_ns
     - time after the step until the error stays within 150 ps (a quarter of the step) of zero
   * - overshoot_pct
     - excursion of the error past zero, in percent of the step

The run fails when fewer than 32 reference cycles follow the end of the settling, so the lock
figures never sit on the step's tail. The logic's lock window is |e| ≤ M·count/80, which is 125 ps
at every corner.

The behavioural oscillator and divider dump their own FB edges (``behav.vcd``). Every one of them
must reach the cosim output 200 ps later (``e_fb`` in ``code.vcd``) and the FB net within 400 ps,
or the run fails and names the first lost edge. ``tests/test_closedloop.py`` runs the model in
Icarus with a code change at 200 phases of the divider cycle and checks that no FB edge is lost
or doubled.

The model (``model/loop.py``) runs the same step at the same lock code with this corner's DCO row
and T2D thresholds, and settle_error_pct and overshoot_error_pct compare it with the settling run.

Ten-cycle check
---------------

``benches/loop_check.sp`` is a plain deck that instantiates ``rodac_top`` with every analog block
on transistors. It is included after the kit, the cell netlist, ``rodac_dco.sp`` and
``rodac_top.sp`` with the parameters below set, and can be run by hand the same way.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench value
     - Meaning
   * - m, band, fine
     - 6, the lock band, the code that the settling run ended on
     - preset start written to the registers
   * - edges
     - 53
     - reference edges in the run
   * - ka, step_late
     - 42, 1.2 ns
     - first REF edge delayed, and by how much
   * - kb, step_early
     - 47, −2.4 ns
     - first REF edge of the early step, and its change

The logic is reset for 1.5 cycles, the six registers are written on edges 3 to 8, and the bus then
reads COUNT. The logic settles the DCO for four cycles at the preset code, holds CAL for four cycles
from about edge 13 while it takes the count, divides the gains, and releases the divider near edge
36. At tt the first FB edge then lags REF by about 1.1 ns, which the proportional path takes out at
some 80 ps a cycle, so the late step is larger than that residue and the error changes sign at each
step. The run lasts ten cycles past the first step. The script then checks:

- check_count_ok: the COUNT register, in whole T2D delays, maps to a bin within one bin of the
  number of the T2D bench's thresholds below the CKV period measured while CAL is high.
- check_correction_ok: for each step, the change of the FB − REF error at the step and the change
  of the mean CKV period from the two cycles after the step to the two cycles after the loop's
  latency. The period must move against the error (a longer period when FB is early), by at least
  0.05 ps, after both steps, and the two errors must have opposite signs.

The analog power is the mean supply current from the cycle before the first step to the end, times VDD, with CKOUT and
CKADC loaded by 200 fF. The logic holds CKADC gated until LOCK, so check_ckadc_edges shows whether
the divide-by-L output ran in that window. power_mw adds the logic's power from its synthesized
netlist (``flow/logic_power.py``).

``make loop-full`` runs the same deck for 235 cycles with one late step at edge 160.

Results at the typical corner
-----------------------------

From ``signoff sim signoff/rodac.toml loop --corner tt`` on commit dace286, run from a clean
export of that commit. The other blocks were being changed in the working tree at the time, so
the run used the committed reference buffer (no dither pins) and the committed T2D (no RST_N),
and the top's copy for that run fed CKREF_D from CKREF through a kit ``buf_2`` and left the T2D's
reset out.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - lock point
     - band 6, fine code 260
     - band search on the DCO transistors
   * - loop_t2d_d0_dn_ps
     - 31.8
     - T2D transfer bench, FB first
   * - lock_error_ps
     - 105.9
     - settling run
   * - lock_detected
     - 1 (LOCK rose at 1,282 ns, 31 cycles before the step, and held)
     - settling run
   * - settle_ns / overshoot_pct
     - 152.4 / 23.4
     - settling run
   * - model_settle_ns / model_overshoot_pct
     - 539.8 / 28.8
     - model at the same corner and code
   * - settle_error_pct / overshoot_error_pct
     - 254.1 / 23.1
     - model against the settling run
   * - CPU of the settling run
     - 2,306 s
     - settling run

All 197 FB edges of the behavioural divider reached the cosim output and the FB net, and FB
intervals stayed between 9.91 and 10.05 ns. The model settles 3.5 times slower than the settling
run, so both model rows fail; this run does not show which of the two is off.

The ten-cycle check at tt ran from the same export, with the header and cell netlist of that run,
from the settled code 263, outside ``signoff sim`` (the bench stopped at the pin names in its
first analysis, a fault fixed since), and its waveforms were measured with the bench's own code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - check_ckv_mhz (before the first step) / check_cal_ckv_mhz
     - 603.4 / 603.1
   * - COUNT / bin read / bin from the T2D bench at the CAL period
     - 36 whole delays / 19 / 19
   * - check_count_ok
     - 1
   * - late step: FB − REF change / CKV period change
     - −1,223 ps / +17.9 ps
   * - early step: FB − REF change / CKV period change
     - +2,493 ps / −31.6 ps
   * - check_correction_ok
     - 1
   * - analog power (CKADC gated, 0 edges in the window)
     - 2.76 mW
   * - CPU of the check, 53 edges
     - 1,140 s (of which 113 s of subcircuit expansion)

The logic keeps CKADC gated until LOCK, which the check never reaches, so this power leaves out the
divide-by-L output and its 200 fF load. ``flow/logic_power.py`` on the same export gave 3.33 mW for
the logic (5,806 cells, no clock tree), so power_mw would be 6.09 mW with CKADC stopped.

At ss the bench stops in the T2D transfer of the committed T2D (``loop failed: first threshold
-1.009e-10 is not positive``), after a lock point of band 8, fine code 505.

CPU of the settling run
-----------------------

At tt the settling run took 2,306 s for 2.35 µs: 44,288 accepted and 3,507 rejected time points,
247,360 Newton iterations (5.6 a time point), so about 9 ms an iteration. Device evaluation took
1,288 s, factoring 594 s and solving 290 s, with the default sparse solver.

.. list-table::
   :header-rows: 1

   * - Time points after
     - Count
     - Of which under 5 ps
   * - a REF edge (3 ns window: refbuf, PFD, T2D chain and capture)
     - 4,638
     - 164
   * - an FB edge (3 ns window)
     - 3,969
     - 102
   * - a behavioural CKV edge (0.3 ns window, 2,708 edges)
     - 10,442
     - 147
   * - a DAC update (1 ns window, 178 updates)
     - 3,055
     - 27
   * - none of these
     - 22,183
     - 1,521

The median step is 46.7 ps and a tenth of the steps are under 9.4 ps; the smallest are about
1 fs. Half of the time points lie away from every event, most of them at the 100 ps ceiling that
``.tran 100p`` sets, and a quarter follow CKV edges through the kit buffer into the T2D's CKV
input. The cost is the size of the circuit at every time point (the T2D and about a hundred kit
buffers at the logic boundary) more than the number of steps. Neither the step ceiling nor the
solver was changed, because no run has yet shown either change harmless to the lock figures.

CPU of each bench in CI
-----------------------

From the CI run on commit f190510 (clean clone, 8 cores, benches of the three corners run side by
side). The blocks bench's parts print their own CPU; the wall time of a bench is that of its
command log, with one ngspice at a time in each bench.

.. list-table::
   :header-rows: 1

   * - Bench, part
     - tt
     - ss
     - ff
     - Budget a corner
   * - blocks: DCO tuning, pushing and power
     - 849 s
     - 806 s
     - 924 s
     -
   * - blocks: T2D transfer
     - 447 s
     - 341 s
     - 493 s
     -
   * - blocks: whole bench, wall
     - 31 min
     - 24 min (model rows not taken)
     - 34 min
     - 14 min
   * - loop: lock point and T2D transfer, wall
     - 13.8 min
     - 10.8 min, then stopped in the T2D fit
     - 17.1 min
     -
   * - loop: settling run
     - stopped at 1.80 µs after about 64 min (lost FB edges)
     - not run
     - over 66 min, not recorded
     -
   * - loop: ten-cycle check
     - not run
     - not run
     - not recorded
     -
   * - loop: whole bench, wall
     - about 80 min, failed
     - 10.8 min
     - not recorded
     - 24 min
   * - T2D configuration (``signoff/rodac_t2d.toml``), three corners side by side, wall
     - 9 min
     -
     -
     -

The blocks and loop benches are both more than twice their budgets. The blocks bench spends most
of its time in the DCO tuning sweep (about 12 s of transient a point) and the T2D deck (22 slots,
about 10 s each plus 40 s to load); the loop bench in its settling run, whose time goes as the
table above shows. Neither was cut in this run.
