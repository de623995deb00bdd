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

RESULTS_TABLE

Only `SIGNOFF PASS` is signed off. The run above ends `SIGNOFF OPEN`: every figure that is not met
yet stands in `signoff/pending` with its reason, and CI prints that list.

## Use

| Command | What it does |
|---|---|
| `make loop` | the closed loop at the typical corner (two-run form), printing its lock figures |
| `make test` | the unit tests, then `signoff run signoff/rodac.toml` whole |

`make` builds everything from source: the logic for ngspice's `d_cosim`, the generated top-level
netlist, a lint and a synthesis of the logic. `make loop-full` runs the whole closed loop on
transistors at the typical corner, which takes hours (see `doc/loop.rst`).

The project needs these tools on the path: `signoff` (the sign-off command; its last line is the
verdict), ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, Verilator, Yosys with
`read_slang`, OpenSTA (`sta`), and the SKY130 kit in `$PDK_ROOT`. Python packages are in
`requirements.txt`. `.ci/run` installs what is missing and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `rodac_dco.sp` and the generated `rodac_top.sp` are the levels above |
| `rtl/` | the logic, synthesizable SystemVerilog, top `rodac_ctrl` |
| `benches/` | the benches that signoff runs, the behavioural models of the settling run, measurement code |
| `model/` | the phase-domain model of the loop and the logic's fixed-point arithmetic |
| `flow/` | the logic's power from its synthesized netlist |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds the inputs they use |
| `doc/` | datasheet, design review, run records and failure notes |
