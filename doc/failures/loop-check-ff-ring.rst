DCO in the ten-cycle check at ff
================================

The ten-cycle check runs every analog block on transistors from the operating point of the whole top
level. At ff that operating point is not a solution of the circuit, and the DCO inherited it twice:
first its bias, then the state of its DAC cells.

Ring does not reach CKV
-----------------------

The loop bench of the CI run on commit 030dddb stopped at ff (band 4, code 314) with ``fewer than 2
CKV edges between 132.567 and 172.536 ns``. CKV showed one edge at time zero and none until 521 ns, so
CAL had no DCO period to count.

Two readings were withdrawn. A missing seed: three 2 fC kicks into the first stage after the preset
code changed nothing. A second, faster mode of the ring: the ring ran at 1.3 to 1.7 GHz with
±0.21 V of swing, but with its stages a third of a period apart, so in its own mode.

The operating point of the whole top, found by gmin stepping with device bypass on, put the DCO's
bias at VPB 0.354 V, VNB 0.714 V and VREF near zero, against 1.050, 0.989 and 1.549 V for the DCO
alone at ff; without bypass the same operating point does not converge at all. The bias filters
(VPB's time constant is about 35 µs with the DAC's gates on it) held that state through the run, so
the DAC gave far more current than the code asked for, the ring ran near 1.6 GHz, and the converter
to full swing could not follow it. The DCO alone starts at 600 MHz from its own operating point at
every corner.

The check deck was then started with VPB, VNB, VREF, VPC, the multiplier's two nodes and the fine
gate bias at the operating point of the DCO alone, and the bench stops by name when VPB, VNB or VREF
start more than 20 mV from it. The DCO bench gained a start-up check from its own operating point
(``dco_start_ok``), which passes at tt, ss and ff.

Ring runs 27% fast
------------------

With those nodes set, the check of the CI run on commit 206fc5b ran at 767.7 MHz before the first
step and 774.8 MHz while CAL was high (band 4, code 120), where the DCO bench gives 602.4 MHz. At tt
it ran at 604.3 MHz. VPB fell from 1.051 to 1.006 V and VNB rose from 0.985 to 1.015 V within 5 ns of
the start, and both stayed there.

The whole top's operating point at ff ends in true gmin stepping after dynamic gmin stepping fails,
and the state that it returns violates the circuit. Every line from the logic stands at 0.88 V
behind a kit buffer whose input is at 0 V, and RST_N stands at 0.126 V behind 50 Ω to ground. Inside
the DCO, away from the nodes that were set, the multiplier's resistor carries almost no current
and every DAC cell carries none: its source drain at 1.883 V and its cascode drain at 1.852
V, against 1.577 and 1.090 V in the DCO alone, with the current node at 1.60 V. In the first
nanoseconds of the run the cells turn on, and the gate charge of their source devices (about 50 pF
on VPB) pulls VPB down by 45 mV. The 500 kΩ filter then holds the error for tens of microseconds, so
the DAC current and the frequency stay well above the code's.

Runs of the DCO alone at ff, band 4 and code 120, located the cause. The lines stand at 0.88 V at the
operating point, fall low within 200 ps and take the code at 92.4 ns, as in the check; chosen nodes
inside the DCO start at the check's own top-level state or at the DCO alone's operating point, and
CKV is measured from 105 to 125 ns. With the lines static at the code and the nine bias nodes set,
the same deck runs at 607.6 MHz with VPB at 1.0500 V.

=====================================================  ===========  ===========  ===========
DCO nodes started at the DCO alone's point             VPB at 5 ns  VNB at 5 ns  CKV (MHz)
=====================================================  ===========  ===========  ===========
the nine bias nodes only, the rest at the check's      1.0062       1.0148       777.7
bias nodes and DAC                                     1.0512       1.0149       612.7
bias nodes, multiplier and swing reference             1.0062       1.0144       777.4
bias nodes, ring and current node                      1.0060       0.9843       769.5
every node                                             1.0500       0.9885       611.6
=====================================================  ===========  ===========  ===========

The DAC cells alone account for the error in VPB and the frequency. The ring's own state moves VNB
by 30 mV, which changes the frequency by 0.2%. Lines held at 0.88 V by sources, where the operating
point is a true solution, leave the DAC in its normal state and do not disturb the bias (VPB 1.0500 V
at 5 ns, 612.7 MHz).

Fix
---

The DCO's operating-point deck now lists every node of the DCO alone at the reset code, and the check
starts every one of them there, so the DCO no longer depends on the whole top's operating point. The
bench fails by name when that listing lacks a bias node, the current node or any DAC cell's source
or cascode node, or puts a node outside the supply. The deck takes 8.5 CPU seconds at ff.

The whole top's operating point at ff still ends in true gmin stepping with the lines at 0.88 V, so
the blocks outside the DCO still start from that state.

The ten-cycle check at ff (band 4, code 120) was run again with every DCO node set, in a development
run on commit d14c312 (1,745 CPU seconds), against the CI run on commit 206fc5b:

====================================  ===================  ===================
figure                                nine bias nodes set  every DCO node set
====================================  ===================  ===================
CKV before the first step (MHz)       767.7                606.3
CKV while CAL is high (MHz)           774.8                605.8
VPB, largest change in the run (mV)   45                   1.4
VNB, largest change in the run (mV)   30                   2.8
COUNT bin, read and expected          22, 22               24, 24
check_count_ok                        1                    1
check_correction_ok                   1                    1
====================================  ===================  ===================

At tt (band 5, code 116), where the whole top's operating point converges, the same check with every
DCO node set ran at 604.8 MHz before the first step and 604.1 MHz while CAL was high, against 604.3
and 604.3 MHz in the CI run, and both of its figures passed (1,355 CPU seconds).
