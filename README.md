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
REF_IN -> refbuf (Schmitt, buffer) -> CKREF -------------------------------+ logic clock
               |                                                          |
               | dither line, tap DIT[2:0] * 5 d0/8  <-------- DIT[2:0] --+
               v CKREF_D                                                  |
          +-------+  UP, DN  +-------+  therm, sign  +------------------------------+
    +---->|  PFD  |--------->|  T2D  |-------------->| rodac_ctrl                   |
    |     +-------+          +-------+               | encoder, LUT, dither         |
    |                            ^ CAL               | subtraction, PI filter, gain,|
    | FB                         +-------------------| sequencer, lock, registers   |
    |     +-------------+                            +------------------------------+
    +-----| divide by M |<-------- RESTART, m_sel ----------|          | band, fine
          +-------------+                                              v
                ^          +----------------------------------------------+
                +--- CKV --| DCO: bias, DAC (bands + 10-bit fine), ring   |
                |          +----------------------------------------------+
                v
          divide by 2 (TSPC) -> CKOUT -> divide by L, clock gate -> CKADC
```

## Results

Figures from `signoff run` on `signoff/rodac.toml` and `signoff/rodac_t2d.toml`. The loop rows and
the cold-start rows come from the CI run of this repository on commit 58d0fcb (2026-12-24, clean
clone, empty HOME, 8 cores), whose verdict lines were `SIGNOFF OPEN rodac_t2d (not signed off)` and
`SIGNOFF OPEN rodac (not signed off)`: every row that failed there stands in `signoff/pending`. Rows whose source
names another run give that run, and block rows that name none come from the CI run on commit
5e9cd20. No block is drawn yet, so every analog figure comes from the schematic;
"model" marks the phase-domain model fed with the same run's block figures. The closed loop runs in
the two-run form (`doc/loop.rst`). Figures not met stand in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| dco_fmin (MHz) | ≤ 400 | 147.0 | 120.7 | 175.2 | schematic, blocks: DCO tuning |
| dco_fmax (MHz) | ≥ 800 | 1348.3 | 1041.3 | 1605.9 | schematic, blocks: DCO tuning |
| band_overlap (%) | ≥ 10 | 23.1 | 24.3 | 23.3 | schematic, blocks: DCO tuning |
| pushing (%/%) | ≤ 0.4 at ss | 0.159 | 0.313 | 0.187 | schematic, blocks: DCO pushing |
| t2d_d0 (ps) | ≤ 70 | 30.7 | 41.8 | 24.6 | schematic, T2D bench of `rodac_t2d.toml`; the bench fails its own windows at ss and ff |
| bandwidth_ratio (%) | ≤ 25 | 9.0 | 18.9 | 8.5 | model with this corner's blocks |
| jitter (ps) | ≤ 15 (stretch 12) | 19.4 | 15.1 | 24.6 | model, an estimate from simulated sensitivities and device noise; blocks bench, development runs on 22e3da0 |
| lock_time (µs) | ≤ 20 | 15.58 | 16.01 | 14.32 | model: RTL in Verilator around the model, worst over M and over 1 µs and 100 µs supply ramps, the DCO following its transistor cold start, each lock held to 2 ms; blocks bench of the CI run on 58d0fcb |
| lock_time_slow_ramp (µs) | ≤ 20 | 15.53 | 16.01 | 14.31 | as lock_time, after the 100 µs ramp alone |
| bias_start_error (%) | ≤ 1 | 0.05 | 0.45 | 0.05 | schematic, bias and DAC: the DCO's frequency scale at the end of the sequencer's wait, worst over both ramps; same run |
| duty_cycle (%) | 48 to 52, 16 samples | 50.04 to 50.45 | | | schematic, div2 deck with mismatch |
| lock_tt, lock_corners (ps) | ≤ 150 | 19.0 | 34.5 | 9.4 | schematic, loop: settling run of 280 cycles; loop bench of the CI run on 5670c84, as the loop rows below |
| lock_detect | 1 | 1 | 1 | 1 | schematic, loop: settling run |
| lock_check_count | 1 | 1 | 1 | 1 | schematic, loop: ten-cycle check from the preset locked state |
| lock_check_correction | 1 | 1 | 1 | 1 | schematic, loop: ten-cycle check |
| model_settling (%) | ≤ 20 | 7.1 | 2.5 | 3.7 | model against the settling run at truncation tolerance 2 |
| model_overshoot (%) | ≤ 20 | 1.8 | 3.7 | 1.7 | model against the settling run at truncation tolerance 2 |
| power (mW) | ≤ 12 (stretch 8) | 11.98 | | | schematic, loop: ten-cycle check 5.93, CKADC deck 0.32, logic netlist 5.73 (locked with the dither running, clock net included) |
| logic_bench (failures) | 0 | 0 | | | RTL, logic: Verilator bench, 207 cases |
| logic_reset (unknowns) | 0 | 0 | | | RTL, logic: Icarus reset test |
| setup_slack, hold_slack, route_violations | | pending | | | the logic's flow is not built |

The loop bench now takes its error against the reference edge without its dither, and the PFD
leaves its restart on a falling reference edge, so the reference edge that comes with the divider's
release is never measured; at ss that edge had been measured and the ten-cycle check ran one cycle
off (`doc/failures/pfd-release-race.rst`). The T2D still starts and stops through separate paths: measured directly, its first threshold is
1.1·d0 each way at tt, 1.0·d0 at ss with odd and even bins alternating between 0.3 and 1.6·d0, and
0.4·d0 at ff, so the T2D bench of `signoff/rodac_t2d.toml` passes at tt only. The shared-path T2D was
tried and missed (`doc/failures/t2d-shared-path.rst`). With the eight-position dither the model's
bandwidth holds at every corner. The DCO reaches −88.3 dBc/Hz at 1 MHz from 600 MHz at tt against
the −98 dBc/Hz of its budget line, so jitter still misses. The lock time is the worst over supply ramps
from zero of 1 µs and 100 µs, with the DCO's frequency following its transistor cold start at
each corner and each lock held to 2 ms past the ramp; after the start-up hold, the bias's fast phase
lets its gate filters follow a supply that ramps for up to 1 ms (`doc/failures/dco-bias-settling.rst`,
`doc/failures/dco-bias-slow-ramp.rst`).

## Use

| Command | What it does | Time |
|---|---|---|
| `make` | builds the logic for ngspice's `d_cosim` (Icarus) and for the Verilator logic bench, lints it with Verilator and synthesizes it with Yosys | about 1 minute |
| `make loop` | the closed loop at M = 6 at the typical corner (`CORNER=ss` or `ff` for the others), run through `signoff sim` so that it simulates the very header, netlist and script that CI does | about 108 CPU-minutes at tt in the CI run on 72a245a (1,672 s for the lock point and T2D transfer, then 3,271 s for the settling run beside 1,523 s for the check) |
| `make dither-mc` | the dither bench at tt without mismatch and with 16 fixed mismatch seeds, two runs side by side in `build/dev/dither_mc/tt`, and the worst position error in d0 (`doc/crossings.rst`) | about 17 minutes on two cores and 30 CPU-minutes on 297e54c; exits non-zero, since the worst error (−0.113·d0) misses ±0.02·d0 |
| `make test` | the unit tests, then `signoff run` on `signoff/rodac_t2d.toml` and `signoff/rodac.toml`, side by side | 106.9 minutes on 8 cores and 781 CPU-minutes of user time in the CI run on 5670c84 (88.4 minutes and 646 CPU-minutes on 58d0fcb, a day when the machine ran faster), where the loop bench's settling run, the longest chain, starts once the lock point is known; far over the 230 CPU-minute budget, so a 2-core machine would not finish inside 120 minutes (`doc/loop.rst`, `doc/failures/ci-time-slower-machine.rst`) |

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
