DCO phase noise above its free-running target
=============================================

What failed
-----------
The free-running target of the DCO is -98 dBc/Hz at 1 MHz from 600 MHz at tt and -95 dBc/Hz at ss,
flicker of the mirror and tails included. With the DAC feeding one diode of two sink units, the
blocks bench at tt printed -86.3 dBc/Hz, and the model's jitter was 26.5 ps against the
specification's 15 ps. Its largest shares were the DAC (17.1 ps) and the white noise of the ring's
own devices (17.7 ps).

Cause
-----
``.noise`` with a summary per element (``benches/ring_noise.py --split``) at tt, band 5, code 415
(601 MHz) gave the relative noise of the ring current below. The diode's white noise, partly its
degeneration resistors and partly its channel, reaches every tail. The DAC sources sat at the edge of
saturation (drain-source 0.30 V against a saturation voltage of 0.32 V), so the noise of the cascode
gate generator reached the current.

===============================  =====================  ====================
source                           at 10 kHz (1/Hz)       at 1 MHz (1/Hz)
===============================  =====================  ====================
ring diode, both units           7.9e-14                4.8e-15
DAC base and five band sources   1.9e-15                1.4e-15
cascode gate generator           1.1e-14                6.5e-16
ring stages and replica          1.5e-14                5.2e-16
beta multiplier                  4.1e-12                3.4e-16
whole ring current               4.2e-12                8.0e-15
===============================  =====================  ====================

The ring's own devices gave a white term of c2 = 1181 (-89.3 dBc/Hz at 1 MHz), about as much as the
current path.

The bench also left out one source. The ring's loads follow the replica amplifier, so the noise of the
swing reference and of the amplifier moves the swing, and the frequency moves with it. A probe current
into VREF gives d ln f / d ln V_SW = -0.53 at tt. ``.noise`` at the replica's low level gave a relative
swing noise of 5.5e-14/Hz at 1 MHz after step 3 below, mostly the VREF sink ``xv1``, the multiplier
through VNB and the amplifier's input pair, none of which the first two steps touch. With this source
the original circuit gives -81.5 dBc/Hz, the swing alone c3 = 3.75e9 and c2 = 412. The bench now
carries it as the source ``swing``.

Fix
---
Every step was measured at tt, band 5, code 415, in development runs.

=====  ==================================================================  ===============  =================
step   change                                                              L at 1 MHz       ring current at
                                                                           (dBc/Hz)         1 MHz (1/Hz)
=====  ==================================================================  ===============  =================
0      as it was                                                           -85.4, -81.5 a   8.0e-15
1      DAC cells twice as wide, diode of four units, two cells a stage     -88.2            4.7e-15
2      cascode gate generator at half the source's W/L                     not run          3.7e-15
3      DAC cells four times as wide, diode of eight units                  -90.6            2.1e-15
4      500 kohm and 4 pF on VREF, larger and faster load amplifier         -89.9 a          2.1e-15
5      step 4 with the load amplifier as it was                            see below        2.1e-15
=====  ==================================================================  ===============  =================

Figures marked a include the swing source, which the others lack. Step 4 cut the relative swing noise
at 1 MHz from 5.5e-14 to 2.1e-15/Hz. Its amplifier, at twice the tail current with an input pair of
four times the area, made the ring's frequency wobble by 0.5% from cycle to cycle in a noiseless
transient (0.02% without it), so the amplifier went back to its old sizes. Step 5 is the circuit that
is kept.

A last try gave step 5 an input pair of four times the area at the same current and a vp capacitor
of twice the area. It halved the relative swing noise at 1 MHz (7.9e-15 to 4.0e-15/Hz), but the
frequency after a fine-code step rang from cycle to cycle by 0.044% against 0.011%, so it was not kept.

The DAC's source gates now load VPB and VPF about four times as much, so their 500 kohm filters
settle more slowly. A try with 125 kohm in both met a singular matrix in one operating point of the
tuning deck at tt (band 13), which the bench counts as a failure, so the filters stay as they were.

A first try at step 1 put ``m=2`` on the subcircuit instances. ngspice then doubled the MOSFETs but not
the kit's resistors, whose ``mult`` is not used, so the degeneration doubled and the ring ran at
905 MHz with alpha of 0.29. The units are written out instead.

Result
------
At the 600 MHz lock point of each corner, with the swing source, ``benches/ring_noise.py`` gives:

======  ==========  ==========  ==========  =============  ============  ============
corner  band, code  L at 1 MHz  DAC c3, c2  mirror and     ring devices  swing c3, c2
                    (dBc/Hz)                tails c3, c2   c2
======  ==========  ==========  ==========  =============  ============  ============
tt      5, 119      -88.3       1.2e8, 162  9.4e7, 31      548           4.1e8, 93
ss      6, 512      -90.8       6.3e7, 85   3.4e7, 18      397           1.6e8, 66
======  ==========  ==========  ==========  =============  ============  ============

The DCO bench keeps every row:

======  =========  =========  ===========  ==========  ===========  ==========
corner  fmin       fmax       overlap      pushing     pole at      core power
        (MHz)      (MHz)      (%)          (%/%)       600 MHz      at 600 MHz
======  =========  =========  ===========  ==========  ===========  ==========
tt      147.0      1348.3     23.1         0.159       65.5 MHz     2.78 mW
ss      120.8      1041.3     24.3         0.311       94.7 MHz     3.61 mW
ff      176.1      1610.3     23.2         0.186       49.2 MHz     2.18 mW
======  =========  =========  ===========  ==========  ===========  ==========

The core power at tt rose from 1.33 mW. Through the model at tt the integrated jitter is 21.0 ps
(worst at M = 8), of which the DAC gives 8.3 ps, the mirror and tails 5.4 ps, the ring's own devices
13.9 ps and the swing 12.0 ps. Without the swing source it would be 17.3 ps, against 26.5 ps before. At ss the fine-code step overshoots by about a quarter of
the step, which a first-order fit reads as a fast pole.

The ring's own devices remain the largest share. Halving them again needs the ring's current doubled
again, and the targets of -98 and -95 dBc/Hz are not met.

Notes on the bench
------------------
The white term of the ring devices counts the full channel noise of each input-pair and latch device
at its node. With a current-source tail, that noise reaches the outputs as a differential current
scaled by g_other / (g_1 + g_2), which is small where the pair is switched and its own g is largest.
From the impulse sensitivity run of step 3 at tt the scaled term is 0.61 of the bench's (-2.1 dB),
with the tail capacitance and the excess noise factor left out. The bench is not changed.

The DAC's sense output is the voltage across the diode's degeneration resistors, which holds their
thermal noise in full, while it reaches the tails scaled by gm R / (1 + gm R). The total takes the
ring's own sense, so only the split between ``dac`` and ``mirror_tails`` is affected.

The pole fit took the cycle frequency after skipping two cycles. With the faster current node the
frequency settles within two cycles, and the fit returned 828 MHz at tt. It now fits the edge count as
the integral of a first-order settling from the step on.

Run
---
``benches/ring_noise.py`` (with ``--split``) and ``benches/dco.py`` at tt, ss and ff, in development
runs.
