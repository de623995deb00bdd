DCO bias settling after power-up
================================

What failed
-----------
From a supply ramped from zero, with reset released and enable written at once, the band search ran
on a DCO that had not started, so every trial read slow and the sequence ended in cal_fail at every
M. The blocks bench's cold start at tt (band 5, code 118, 1 µs ramp) saw no CKV edge within 11 µs
of the ramp's end, and the logic around the model with that start-up printed ``lock M none
cal_fail`` for M = 4 to 8 (development run of the lock rows on commit 5d91ad2).

An earlier record of the same fault:
The cold-start lock time of the RODAC architecture (Lock time from cold start) gives the bias 1 us
after power-up before the band search starts (SETTLE_CYCLES = 100 reference cycles). The cold-start bench (``benches/bias_settle.py``) ramps the
supply from zero in 100 ns with the code held at the 600 MHz lock point (tt, band 5, code 119) and
compares the bias nodes with the operating point at full supply. After 1.5 us the ring had not
started and every bias node was still far from its operating point:

=====  ============  =====================  ==========================
node   operating     error 1 us after the   error at the end of the
       point (V)     supply's 95% (mV)      1.5 us run (mV)
=====  ============  =====================  ==========================
VPB    0.931         +835.1                 +821.8
VNB    1.088         -621.3                 -557.6
VREF   1.345         +449.0                 +449.5
VPF    1.360         +438.7                 +438.7
=====  ============  =====================  ==========================

Cause
-----
Both DAC gate nodes start at the supply, because their filter capacitors and the gates of the PMOS
sources all sit between the node and VDD, so no DAC current flows until they have been pulled down by
about 0.9 V (VPB) and 0.44 V (VPF).

VPB carries the gates of the DAC's base, band and dump sources, about 50 pF. The only current that
pulls it down is the beta multiplier's own (I_B = 7.3 uA at tt), through the 500 kohm filter. The
filter's current flows into the multiplier's diode node ``pb`` and holds the multiplier near its
zero-current state, while the start-up leg lets go before ``nb`` reaches 0.7 V, well below its
operating point of 1.09 V. The multiplier then creeps up as slowly as VPB falls. Even with no filter
at all, the diode ``xp2`` (1/gm = 25 kohm at tt) against 50 pF gives a time constant of 1.3 us.

VPF carries about 40 pF of fine-cell gates, driven by the fine diode ``xf4`` at I_B / 8 (1/gm =
67 kohm), a time constant of 2.6 us without its filter. VREF follows the swing reference through
500 kohm and 4 pF, and the node ``vs`` behind it has about 64 kohm of resistor chain above it.

A linear filter cannot meet both aims. Settling to 1% in 1 us needs a time constant near 0.2 us, a
corner near 0.8 MHz. The note on the DCO phase noise gives the multiplier's flicker as 4.1e-12/Hz of
the ring current at 10 kHz behind its filter. Scaled by hand to no filter (corner 4.3 kHz) and to
1 MHz, it would be about a hundred times the whole ring current's noise there (2.1e-15/Hz), close to the loop's
bandwidth, where the loop no longer suppresses it. This estimate was not simulated.

Attempts
--------
Every attempt was a development run at tt, band 5, code 119, 1.5 us from the start of the ramp. None
was kept, and the circuits are as before.

=======  =========================================================  ==============================
attempt  change                                                     result
=======  =========================================================  ==============================
1        the four filter resistors at l = 0.5 (about 3 kohm)        ring not started; VPB 1.711 V
                                                                    and VNB 0.624 V at the end,
                                                                    the multiplier still creeping
2        a start-up hold (500 kohm into 1.8 pF, released about      ring not started; VPB 1.366 V,
         0.6 us after the supply) that connects a diode of 16       VNB 0.879 V at the end
         multiplier units at 16 I_B to VPB and one of 16 times
         the fine diode to VPF, and shorts the VNB and VREF
         filters
3        as 2, with the VPB diode at 64 units, the VPB filter cut   ring at 637.4 MHz, 1.10% off
         from ``pb`` during the hold, a kick of a few uA into       its end value 1 us after the
         ``nb`` released before the hold, and the diode's switch    supply and still moving; VPB
         on its drain side                                          +14.2 mV, VNB -27.7 mV, VREF
                                                                    +113.7 mV, VPF +310.3 mV at
                                                                    the end
=======  =========================================================  ==============================

Attempt 3 brought ``pb`` and ``nb`` to their operating points within 0.6 us and VPB to within 14 mV.
Three effects remain. The hold's release kicks ``nb`` by up to 0.1 V through the gate capacitance of
the 64 sink units, and VNB, again behind 500 kohm, keeps the error. VREF needs a lower-impedance copy
of the swing reference during the hold, because ``vs`` alone is too slow. VPF needs a stronger drive
than a diode at 16 times the fine diode's current (2 I_B into 40 pF) can give, and a matched diode of
64 times is some 11000 um2 of gate.

A circuit that meets the budget therefore needs, in every node, a matched drive of at least 32 times
the normal current during a hold of about 0.6 us and a release that leaves no charge on the filtered
side. It has not been run at ss or ff, nor through the DCO and noise benches, so nothing is kept.

Later attempts, in a development deck of the bias and the DAC into the ring's diode (band 5, code
119, supply ramped from zero in 1 µs), all with the four filters shorted by transmission gates while
a timer capacitor charges from the multiplier:

=======  =========================================================  ==============================
attempt  change                                                     result
=======  =========================================================  ==============================
4        VPB shorted to ``pb``, multiplier at four units            the multiplier creeps with 60
                                                                    pF on ``pb``; DAC current 77%
                                                                    of its operating point at 12 us
5        VPB carried by a diode of eight units whose sink mirrors   ``nb`` held at 0.62 V for 3.5
         ``nb``, multiplier at one unit                             us by the start-up leg's early
                                                                    release
6        as 5 with a start-up leg released near 0.95 V              ``su`` stays at 1.56 V at ff,
                                                                    so the leg stays on and the
                                                                    hold never ends
7        as 5 with the multiplier at four units                     a 1 us tail from the 1 um
                                                                    switch against VPB, and the
                                                                    diode 6.8 mV off ``pb`` at ss
                                                                    from its sink's drain voltage
=======  =========================================================  ==============================

Fix
---
``rodac_bias`` now holds the gate filters shorted from power-up. A timer capacitor of 3 pF is cleared
while the start-up leg is on and then charges from the multiplier at I_B / 16, so the hold ends 4 to
7 µs after the multiplier starts, whatever the supply's ramp. During the hold VPB is carried by a copy
of the multiplier's diode branch (same diode, sink, drain voltage and degeneration, so it stands at
``pb`` exactly) through a wide transmission gate, and VNB, VREF and VPF are tied to their unfiltered
nodes. The multiplier runs at four units (4 I_B), so the filter current from VPB no longer holds it
near zero and its own noise is a quarter. The fine gate bias runs at 2 I_B with its diode scaled to
the same density, so it slews VPF inside the hold. After the hold every filter is as before, and
nothing flows through a switch in the operating point. The sequencer's wait is 800 reference cycles,
past the hold's end at every corner.

In the development deck the DAC current came within 1% of its operating point 3.4, 3.6 and 3.3 µs
after the ramp's end at tt, ss and ff (4.0 µs at ss and −40 °C, 3.5 µs at ff, 1.71 V and 125 °C), and
the hold ended at 5.2, 5.2, 5.1, 7.1 and 4.0 µs. The blocks bench gives the start-up and lock time
that the lock_time row takes at tt, ss and ff.

The hold is timed from the multiplier's start, not from the end of the supply's ramp, so after a
slow ramp it ends while the supply still rises. The fast phase that now follows it is in
``doc/failures/dco-bias-slow-ramp.rst``.

Run
---
``benches/bias_settle.py --band 5 --fine 119 --stop-us 1.5`` at tt, in development runs. The traces
of ``pb``, ``nb`` and the hold came from the same deck with a 1 ns time step. The bench
takes 160 to 210 s of CPU while the ring is stopped and 311 s once it runs. The cold start that the
lock_time row takes runs in the blocks bench (``benches/blocks.py``, through ``bias_settle.startup``):
a 1 µs ramp, the code at the M = 6 lock point, and a record to 2 µs past the sequencer's wait.
