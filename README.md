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

Figures from `signoff run signoff/rodac.toml` in CI on commit 1a764af (2026-12-21, clean clone,
empty HOME). Every analog figure comes from the schematic, because no block is drawn yet; "model"
marks the phase-domain model fed with the same run's block figures. The closed loop runs in the
two-run form (`doc/loop.rst`). Figures not met stand in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| dco_fmin (MHz) | ≤ 400 | 147.0 | 120.7 | 175.2 | blocks: DCO tuning, schematic |
| dco_fmax (MHz) | ≥ 800 | 1348.3 | 1041.3 | 1605.9 | blocks: DCO tuning, schematic |
| band_overlap (%) | ≥ 10 | 23.1 | 24.3 | 23.3 | blocks: DCO tuning, schematic |
| pushing (%/%) | ≤ 0.4 at ss | 0.159 | 0.313 | 0.187 | blocks: DCO pushing, schematic |
| bandwidth_ratio (%) | ≤ 25 | 21.5 | not taken | 8.8 | blocks: model with this corner's blocks |
| jitter (ps) | ≤ 15 (stretch 12) | 20.9 | not taken | 24.6 | blocks: model estimate from simulated sensitivities and device noise |
| lock_time (µs) | ≤ 20 | 8.55 | not taken | 7.27 | blocks: RTL in Verilator around the model |
| duty_cycle (%) | 48 to 52, 16 samples | 50.04 to 50.45 | | | div2 deck, mismatch, schematic |
| lock_tt, lock_corners (ps) | ≤ 150 | 100.1 | not taken | 93.3 | loop: settling run |
| lock_detect | 1 | 1 | not taken | 1 | loop: settling run |
| lock_check_count | 1 | 1 | not taken | 1 | loop: ten-cycle check, schematic |
| lock_check_correction | 1 | 1 | not taken | 1 | loop: ten-cycle check, schematic |
| model_settling (%) | ≤ 20 | 2.6 | not taken | 3.6 | loop: model against the settling run |
| model_overshoot (%) | ≤ 20 | 7.8 | not taken | 0.1 | loop: model against the settling run |
| power (mW) | ≤ 12 (stretch 8) | 9.28 | | | loop: ten-cycle check, CKADC deck, logic netlist |
| logic_bench (failures) | 0 | 0 | | | logic: Verilator bench, 207 cases |
| logic_reset (unknowns) | 0 | 0 | | | logic: Icarus reset test |
| setup_slack, hold_slack, route_violations | | pending | | | the logic's flow is not built |

At ss the T2D's FB-first fit is empty and its first threshold is 1.84·d0 REF first, so the model
rows and the loop bench stop there; at ff its first threshold is 0.63·d0 REF first and 0.86·d0 FB
first. In a development copy in which the REF-first fit stood in for the FB-first one, the loop at
ss locked (139.5 ps, LOCK at 1,233 ns) and the ten-cycle check passed both its checks, but the
settling was three times as slow as at tt and the model missed it by 32% (`doc/loop.rst`). The
check's DCO at ff now runs at the DCO bench's frequency, since every node of the DCO starts where the
DCO alone puts it (`doc/failures/loop-check-ff-ring.rst`). The DCO reaches −88.3 dBc/Hz at 1 MHz
from 600 MHz at tt against the −98 dBc/Hz of its budget line, so jitter still misses. The DCO's
bias does not settle within the 1 µs that the sequencer waits after enable
(`doc/failures/dco-bias-settling.rst`). The T2D alone is judged in `signoff/rodac_t2d.toml`, where its
bench passes at tt and fails at ss and ff.

## Use

| Command | What it does | Time |
|---|---|---|
| `make` | builds the logic for ngspice's `d_cosim` (Icarus) and for the Verilator logic bench, lints it with Verilator and synthesizes it with Yosys | about 1 minute |
| `make loop` | the closed loop at M = 6 at the typical corner (`CORNER=ss` or `ff` for the others), run through `signoff sim` so that it simulates the very header, netlist and script that CI does | 70 minutes and 69 CPU-minutes at tt on a clean clone of 1a764af with CI running beside it, every tt row of the bench met (power_stretch missed) |
| `make dither-mc` | the dither bench at tt without mismatch and with 16 fixed mismatch seeds, two runs side by side in `build/dev/dither_mc/tt`, and the worst position error in d0 (`doc/crossings.rst`) | about 17 minutes on two cores and 30 CPU-minutes on 297e54c; exits non-zero, since the worst error (−0.113·d0) misses ±0.02·d0 |
| `make test` | the unit tests, then `signoff run` on `signoff/rodac_t2d.toml` and `signoff/rodac.toml`, whole | 99 minutes on 8 cores and 257 CPU-minutes in the CI run on 1a764af, with `make loop` beside it; over the 145 CPU-minute budget, so a 2-core machine would not finish inside 120 minutes (`doc/loop.rst`) |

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
