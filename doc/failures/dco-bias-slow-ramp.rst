DCO bias after a slow supply ramp
=================================

What failed
-----------
The cold start after a supply ramp from zero of 100 µs, with reset released and enable written at
the ramp's end, ended in cal_fail at ss. The bias's start-up hold is timed from the multiplier's
start, which comes partway up the ramp, so after a slow ramp the hold ended while the supply was
still rising, and the gate nodes then followed the multiplier only through their 500 kΩ filters.

A development deck of the bias and DAC alone (the ring's diode as the load, band 5 code 119; the
deck that became ``benches/bias_start.sp``) gave the DCO's frequency scale, DAC current over the
ring's swing against the operating point at full supply, 8.1 µs after the ramp's end, when the band
search starts:

=======  ===========  ==========  =========
corner   1 µs ramp    100 µs      hold end
                      ramp        (100 µs)
=======  ===========  ==========  =========
tt       1.0001       0.954       76.0 µs
ss       0.9998       0.789       72.5 µs
ff       1.0002       0.983       76.5 µs
=======  ===========  ==========  =========

The blocks bench of commit ae75532, which takes lock_time after both ramps, ran at ss on the old
bias (development run, schematic, M = 6 lock code band 6 code 505). After the 1 µs ramp the scale was
1.0005 at the end of the sequencer's wait and lock_time 12.90 to 15.76 µs over M. After the 100 µs
ramp the scale was 0.782 there (bias_start_error 21.8%), it came within 1% only 143.8 µs after the
ramp, and the logic ended in cal_fail at every M from 4 to 8.

Cause
-----
A DC sweep of the supply in the same deck shows that at ss (125 °C) the multiplier is not regulated
below the top of the supply range: the DAC current is 84% of its 1.71 V value at 1.5 V and still
rises 3.4% per 0.1 V at 1.71 V, because the diode node ``nb`` stands at 1.25 V and leaves ``xp1``
close to triode. At tt and ff it is regulated from about 1.5 and 1.4 V. The swing reference follows
the same current, so the static scale stays within 3.5% from 1.5 V up at every corner. After the
hold, though, VPB (and VPF behind it) follow the multiplier through filters of 30 to 45 µs, while
VREF's filter is 2 µs, so the DAC current lags the swing by as much as the multiplier moved after the
hold ended.

Ways not taken
--------------
- Timing the hold from RST_N: it would need a new port into the DCO and would hold only if the user
  keeps reset low through the ramp.
- Detecting the ramp's end: a 1 ms ramp rises at 1.7 V/ms, which a differentiator of a few pF turns
  into some 10 nA, and the subthreshold node that senses it takes about 20 µs to let go.
- Taking the swing from VPB, so that the ratio cancels the lag: it cancels to first order only,
  while the DAC current itself stays 20% low at ss.

Attempts
--------
Development runs of the bias and DAC deck, band 5 code 119, scale 8.1 µs after the ramp's end:

=======  =========================================================  ==============================
attempt  change                                                     result
=======  =========================================================  ==============================
1        a fast phase after the hold: the VPB and VPF filters at a  ss 100 µs 1.0067; at ff the
         sixteenth of their resistance for about a millisecond,     operating point at full supply
         switched by FAST = not y, y a second timer cleared by      took a second state, the
         the hold                                                   multiplier at 2.4 µA with the
                                                                    start-up leg on, because the
                                                                    switch tied ``pb`` to the hold's
                                                                    replica during the hold
2        as 1 with FAST = y nor HOLD, so the start-up leg sees the  operating point right at every
         whole filter through the hold                              corner; ss 100 µs 1.0067, 3.7%
                                                                    high at the ramp's end because
                                                                    VREF (2.5 µs) now lagged VPB
3        as 2 with VREF's filter in the fast phase too              kept: see below
=======  =========================================================  ==============================

Fix
---
``rodac_bias`` keeps its start-up hold and adds a fast phase after it. A second timer, 10 pF charged
through a 0.42/256 µm PMOS from ``pb`` and cleared through the hold, holds FAST = y nor HOLD high for
0.8 to 1.7 ms after the hold. Meanwhile switches short fifteen sixteenths of the VPB, VREF and VPF
filters (VPF's in ``rodac_dac``), so each follows the multiplier within a few µs while the supply
finishes its ramp. At the operating point nothing flows through a filter or a switch, so the DCO's
tuning, pushing and noise are those of the bias before. The sequencer's wait is unchanged.

Attempt 3 in the same deck (scale 8.1 µs after the ramp's end; in brackets the largest error from
then to the record's end, 4 ms for the 1 µs ramp, 2 to 4 ms for 1 ms and 0.3 ms for 100 µs):

=========  ================  =================  ==================  =============================
corner     1 µs ramp         100 µs ramp        1 ms ramp           fast phase ends after the hold
=========  ================  =================  ==================  =============================
tt         1.0001 (0.02%)    0.9995 (0.05%)     1.0000 (0.02%)      1.16 ms
ss         0.9999 (0.01%)    0.9958 (0.42%)     0.9997 (0.03%)      1.25 ms
ff         1.0000 (0.03%)    0.9997 (0.03%)     1.0000 (0.03%)      1.09 ms
ss_cold    1.0005 (0.05%)    0.9997 (0.03%)     1.0000 (0.02%)      1.63 ms
ff_hot     0.9995 (0.05%)    0.9989 (0.11%)     0.9999 (0.01%)      0.79 ms
=========  ================  =================  ==================  =============================

After the 1 ms ramp the hold ended 259 (ff_hot) to 758 µs (ss_cold) and the fast phase 1.38 to
2.39 ms after the ramp began, so at ff_hot it outlasts the ramp by 0.38 ms. The records of the 1 µs
ramp run 4 ms and take in the fast phase's end, which moved the scale by less than 0.03%.

The blocks bench of commit 43adcba at ss (development run, schematic, band 6 code 505) gave, after
the 100 µs ramp, a scale of 0.9955 at the end of the wait, within 1% 4.35 µs after the ramp, and
lock_time 14.38 to 16.01 µs over M with every lock held to 2 ms; after the 1 µs ramp 1.0004 and
13.20 to 15.76 µs. The fast phase ended 1.23 and 1.25 ms after the two ramps. The model's jitter at ss
was 15.15 ps before and after the change (blocks bench on ae75532 and 43adcba).

The blocks bench of the CI run on commit b834592 (schematic; the same circuits) gave lock_time
15.61, 16.01 and 14.32 µs at tt, ss and ff, worst over M and both ramps, and bias_start_error 0.05,
0.45 and 0.07%, with every lock held to 2 ms.

A 1 ms ramp, run once outside CI: the bias and DAC record to 3 ms past the ramp, with the rest of each
corner file from a blocks run, gave at the end of the wait a scale of 0.9996 at ss, 0.99996 at tt
and 0.99997 at ff, the fast phase's end 0.93, 0.80 and 0.73 ms after the ramp, and lock_time 13.76
to 15.84 µs (ss, corner file of the development run on 43adcba), 12.98 to 15.53 µs (tt) and 13.19 to
14.31 µs (ff, both with the corner files of the CI run on b834592) over M, each lock held to the
record's end (development script, not committed).

Run
---
Development decks in ``build/dev/bs`` (not committed); the blocks bench (``benches/blocks.py
--corner``) on commits ae75532 (old bias) and 43adcba, both at ss; the blocks bench of the CI run
on b834592 at tt, ss and ff.
