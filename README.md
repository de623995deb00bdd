# RODAC

RODAC is a self-calibrated all-digital PLL IP on SKY130 (1.8 V ±5%, −40 to 125 °C) that sources the
sampling clock of a 10-bit SAR ADC. It multiplies a 100 MHz reference by M = 4 to 8 in a three-stage
differential ring DCO (400 to 800 MHz), gives the DCO divided by 2 on CKOUT (200 to 400 MHz) and
CKOUT divided by L = 1, 2, 4 or 8 on CKADC (25 to 400 MHz). The phase error is measured by a
phase-frequency detector and a self-terminating logarithmic time digitizer (T2D) with a signed
6-bit code, linearized by a LUT and filtered by a PI filter in logic clocked by the reference. At
start-up the logic counts T2D delays in one DCO period and scales the filter gains, so that the
loop bandwidth stays at a fortieth of the reference over process, supply, temperature and M.
The design ports the loop of "A PVT Tolerant 0.18MHz to 600MHz Self-Calibrated Digital PLL in 90nm
CMOS Process" (ISSCC 2004, paper 26.10).

```
REF_IN -> refbuf -> CKREF -----------------------------------+----------------------+
                      |                                       | logic clock          |
                      v                                       v                      |
                  +-------+  UP, DN  +-------+  therm, sign  +---------------------+ |
            +---->|  PFD  |--------->|  T2D  |-------------->| rodac_ctrl          | |
            |     +-------+          +-------+               | encoder, LUT, PI,   | |
            |                            ^ CAL               | normalization,      | |
            | FB                         |                   | sequencer, lock,    | |
            |     +------------+         +-------------------| registers           | |
            +-----| divide by M|<------- RESTART, m_sel -----+---------------------+ |
                  +------------+                                 | band, fine         |
                        ^                                        v                    |
                        |          +--------------------------------------+           |
                        +--- CKV --| DCO: bias, DAC (bands + 10-bit fine),|           |
                        |          | three-stage differential ring        |           |
                        |          +--------------------------------------+           |
                        v
                  divide by 2 (TSPC) -> CKOUT -> divide by L, clock gate -> CKADC
```

## Results

Figures from `signoff run signoff/rodac.toml` in CI on commit 030dddb (2026-12-21, clean clone,
empty HOME). Every analog figure comes from the schematic, because no block is drawn yet; "model"
marks the phase-domain model fed with the same run's block figures. The closed loop runs in the
two-run form (`doc/loop.rst`). Figures not met stand in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| dco_fmin (MHz) | ≤ 400 | 140.1 | 113.5 | 167.9 | blocks: DCO tuning, schematic |
| dco_fmax (MHz) | ≥ 800 | 1291.7 | 995.0 | 1550.4 | blocks: DCO tuning, schematic |
| band_overlap (%) | ≥ 10 | 24.4 | 26.4 | 24.2 | blocks: DCO tuning, schematic |
| pushing (%/%) | ≤ 0.4 at ss | 0.226 | 0.355 | 0.214 | blocks: DCO pushing, schematic |
| bandwidth_ratio (%) | ≤ 25 | 19.8 | not taken | 32.1 | blocks: model with this corner's blocks |
| jitter (ps) | ≤ 15 (stretch 12) | 26.5 | not taken | 31.4 | blocks: model estimate from simulated sensitivities and device noise |
| lock_time (µs) | ≤ 20 | 7.83 | not taken | 7.15 | blocks: RTL in Verilator around the model |
| duty_cycle (%) | 48 to 52, 16 samples | 50.04 to 50.45 | | | div2 deck, mismatch, schematic |
| lock_tt, lock_corners (ps) | ≤ 150 | did not settle | not taken | 98.9 | loop: settling run |
| lock_detect | 1 | LOCK never rose | not taken | 1 | loop: settling run |
| lock_check_count | 1 | not taken | not taken | no value | loop: ten-cycle check, schematic |
| lock_check_correction | 1 | not taken | not taken | no value | loop: ten-cycle check, schematic |
| model_settling (%) | ≤ 20 | not taken | not taken | 7.9 | loop: model against the settling run |
| model_overshoot (%) | ≤ 20 | not taken | not taken | 19.4 | loop: model against the settling run |
| power (mW) | ≤ 12 (stretch 8) | not taken | | | loop: ten-cycle check, CKADC deck, logic netlist |
| logic_bench (failures) | 0 | 0 | | | logic: Verilator bench, 207 cases |
| logic_reset (unknowns) | 0 | 0 | | | logic: Icarus reset test |
| setup_slack, hold_slack, route_violations | | pending | | | the logic's flow is not built |

The settling run now has its behavioural DCO and divider in the netlist as XSPICE models, and
every change of a logic output is checked against its node, because ngspice's `d_cosim` dropped
outputs posted in rejected time steps (the lost FB edges of the previous release). At ff it locks
(98.9 ps, LOCK at 1,252 ns, settling 138 ns, overshoot 19.6%, the model within 7.9% and 19.4%).
At tt, on the PFD with the shorter reset and the T2D that re-arms on its arbiter, it rests about
100 ps early and LOCK never rises; a development run on the previous PFD and T2D locked at tt
with 121 ps (`doc/failures/loop-tt-pfd-rearm.rst`). At ff the ten-cycle check stops because the
ring does not start before CAL. At ss the T2D's FB-first fit is empty, so the model rows and the
loop bench stop there. The T2D alone is judged in `signoff/rodac_t2d.toml`, where its bench fails
its own checks at every corner. Jitter misses because the free-running DCO reaches about
−86 dBc/Hz at 1 MHz from 600 MHz (tt), against the −98 dBc/Hz that its line of the budget needs.

## Use

| Command | What it does | Time |
|---|---|---|
| `make` | builds the logic for ngspice's `d_cosim` (Icarus) and for the Verilator logic bench, lints it with Verilator and synthesizes it with Yosys | about 1 minute |
| `make loop` | the closed loop at M = 6 at the typical corner (`CORNER=ss` or `ff` for the others), run through `signoff sim` so that it simulates the very header, netlist and script that CI does | 25 minutes at tt on a clean clone of 662a199, where it ends with `loop failed: never settles within 1.5e-10 of 0` and exits 1; 42 minutes at ff in the CI run on 030dddb |
| `make test` | the unit tests, then `signoff run` on `signoff/rodac_t2d.toml` and `signoff/rodac.toml`, whole | 49.5 minutes on 8 cores, 132 CPU-minutes, in the CI run on 030dddb, and 53.2 minutes and 129 CPU-minutes on 662a199 (the loop bench stopped early at tt and ss) |

`make loop` prints its run folder (`build/dev/loop/<corner>`); the bench's progress and figures go
to `spec/loop/<corner>/command.log` below it, and the last line of the command is signoff's
verdict on the rows of that bench. A run that cannot finish prints `loop failed:` with its reason
and exits non-zero. `make loop-full` runs the whole closed loop on transistors, which takes hours
(see `doc/loop.rst`). `make logicbench` builds the Verilator logic bench, which `make` also does.
`python3 doc/plots.py blocks` remakes the plots in `doc/plots/` at tt from the schematic, and
`python3 doc/plots.py lock --settling FOLDER` the lock transient from a loop run's settling
folder. The plots need matplotlib, which CI does not install because it draws no plot.

The project needs these tools on the path: `signoff` (the sign-off command; its last line is the
verdict, and only `SIGNOFF PASS` is signed off), ngspice 45 with XSPICE and its Icarus bridge,
Icarus Verilog, Verilator, Yosys with `read_slang`, OpenSTA (`sta`), and the SKY130 kit in
`$PDK_ROOT`. Python packages are in `requirements.txt`. `.ci/run` installs what is missing and
runs `make` and `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block; `rodac_dco.sp` and `rodac_top.sp` are the levels above |
| `rtl/` | the logic, synthesizable SystemVerilog, top `rodac_ctrl` |
| `benches/` | the benches that signoff runs, the behavioural models of the settling run, measurement code |
| `model/` | the phase-domain model of the loop and the logic's fixed-point arithmetic |
| `flow/` | the logic's power from its synthesized netlist, and a first timing estimate |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds the inputs they use, `tests/faults/` the planted faults |
| `tb/` | the Icarus reset test and the Verilator logic bench |
| `doc/` | datasheet, design review, run records and failure notes |
