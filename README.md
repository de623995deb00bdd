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

Figures from `signoff run signoff/rodac.toml` in CI on commit 8ca62d9 (2026-12-20). Every analog
figure comes from the schematic (no block is drawn yet); "model" marks the loop model. The closed
loop runs in the two-run form (`doc/loop.rst`).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| dco_fmin (MHz) | ≤ 400 | 135.1 | not taken | 163.8 | blocks: DCO tuning |
| dco_fmax (MHz) | ≥ 800 | 1167.8 | not taken | 1406.7 | blocks: DCO tuning |
| band_overlap (%) | ≥ 10 | 26.5 | not taken | 27.7 | blocks: DCO tuning |
| pushing (%/%) | ≤ 0.4 at ss | | not taken | | blocks: DCO pushing |
| duty_cycle (%) | 48 to 52, 16 samples | 49.9 to 50.3 | | | div2 deck, mismatch |
| lock_tt (ps) | ≤ 150 | 121.9 | | | loop: settling run |
| lock_corners (ps) | ≤ 150 | 121.9 | not taken | 123.9 | loop: settling run |
| lock_detect | 1 | 1 | not taken | 1 | loop: settling run |
| model_settling (%) | ≤ 20 | 6.5 | not taken | not recorded here | loop: model against settling run |
| model_overshoot (%) | ≤ 20 | 9.7 | not taken | not recorded here | loop: model against settling run |
| power (mW) | ≤ 12 (stretch 8) | 5.93 | | | loop: ten-cycle transistor check plus the logic netlist |
| logic_reset | 0 | 0 | | | logic: Icarus reset test |
| bandwidth_ratio, jitter, lock_time | | pending | | | model not built |
| logic_bench, setup/hold slack, route violations | | pending | | | bench and flow not built |

"Not taken": the T2D transfer fit fails at ss (a stop is lost near zero), which stops the blocks
and loop benches there before their figures are taken. The DCO alone, benched separately, met its
rows at ss (110 to 940 MHz, 25.7% overlap, 0.30 %/% pushing). The full loop on transistors needs
about 1 h 40 min of CPU at one corner, so CI runs the two-run form.


Only `SIGNOFF PASS` is signed off. The run above ends `SIGNOFF OPEN`: every figure that is not met
yet stands in `signoff/pending` with its reason, and CI prints that list.

## Use

| Command | What it does | Time |
|---|---|---|
| `make` | builds the logic for ngspice's `d_cosim` (Icarus) and for the Verilator logic bench, lints it with Verilator and synthesizes it with Yosys | about 1 minute |
| `make loop` | the closed loop at M = 6 at the typical corner (`CORNER=ss` or `ff` for the others), run through `signoff sim` so that it simulates the very header, netlist and script that CI does | about 75 minutes of CPU at tt |
| `make test` | the unit tests, then `signoff run` on `signoff/rodac_t2d.toml` and `signoff/rodac.toml`, whole | see the CI time below |

`make loop` prints its run folder (`build/dev/loop/<corner>`); the bench's progress and figures go
to `spec/loop/<corner>/command.log` below it, and the last line of the command is signoff's
verdict on the rows of that bench. A run that cannot finish prints `loop failed:` with its reason
and exits non-zero. `make loop-full` runs the whole closed loop on transistors, which takes hours
(see `doc/loop.rst`). `make logicbench` builds the Verilator logic bench, which `make` also does.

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
