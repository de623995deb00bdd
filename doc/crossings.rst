Crossings
=========

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow, besides the three sign-off corners. The crossings are selected by name in
``benches/spice.py`` (``development_context``), and every figure below comes from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - high
   * - ff_hot
     - ff
     - 1.71 V
     - 125 °C
     - low
   * - tt_rc_high
     - tt
     - 1.80 V
     - 27 °C
     - high
   * - tt_rc_low
     - tt
     - 1.80 V
     - 27 °C
     - low

Dividers
--------

``python3 benches/dividers.py --corner C --part all``. Every crossing meets its figures: no
aperture failure in 20 releases, the restart range inside one CKV period at every M, and no runt
pulse on CKADC over the L sequence. The dividers use no kit resistor or capacitor, so the two
passive crossings print the tt figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Aperture failures
     - Restart range at M = 8 (ps)
     - Restart range at M = 4 (ps)
     - div2 duty (%)
     - Shortest CKADC pulse (ns)
   * - ss_cold
     - 0 of 20
     - −469 to 797
     - −1738 to 784
     - 49.68
     - 1.2351
   * - ff_hot
     - 0 of 20
     - −727 to 539
     - −1970 to 546
     - 50.344
     - 1.26442
   * - tt_rc_high, tt_rc_low
     - 0 of 20
     - −689 to 577
     - −1934 to 587
     - 50.28
     - 1.2552

Reference buffer and dither
---------------------------

``python3 benches/dither.py --corner C``. Each of the eight dither positions must lie within
±0.02·d0 of DIT·5·d0/8, with d0 measured on a replica of the T2D's linear stages in the same run.
The table gives each position's error in d0 from development runs of the dither bench on the
schematic of the eight-tap line with transmission-gate taps (commit 297e54c), the sign-off corners
beside the crossings. The two crossings are recorded here and are not met.

.. list-table::
   :header-rows: 1

   * - Corner
     - d0 (ps)
     - Mean step (d0)
     - Errors of positions 1 to 7 (d0)
     - Worst (d0)
     - Result
   * - tt
     - 30.91
     - 0.6249
     - 0.000, −0.004, −0.002, −0.003, −0.004, −0.003, −0.001
     - −0.004
     - met
   * - ss
     - 39.91
     - 0.6270
     - +0.005, +0.003, +0.007, +0.009, +0.009, +0.012, +0.014
     - +0.014
     - met
   * - ff
     - 24.04
     - 0.6267
     - +0.001, −0.002, +0.001, +0.002, +0.002, +0.006, +0.012
     - +0.012
     - met
   * - ss_cold
     - 38.27
     - 0.6116
     - −0.024, −0.036, −0.043, −0.058, −0.070, −0.081, −0.094
     - −0.094
     - not met
   * - ff_hot
     - 30.91
     - 0.6280
     - +0.008, +0.008, +0.013, +0.016, +0.016, +0.018, +0.021
     - +0.021
     - not met

The feed-forward that sets the step and the junction load beside it balance each other at the three
corners only. At the crossings the common error of the seven steps takes the last position out of
±0.02·d0, by a wide margin at ss_cold and just at ff_hot (``doc/failures/refbuf-tap-crossings.rst``).
The code carried by an edge does not depend on the code before it: code 0 after code 7 and after
code 0 differ by less than 0.0001·d0 in every run above.

Mismatch
~~~~~~~~

``make dither-mc`` runs the bench at tt once without mismatch and then with the kit's mismatch on
(``MC_MM_SWITCH``) for 16 fixed seeds, two runs side by side, and judges each sample's positions
against the d0 of the run without mismatch, so that the spread of the bench's own T2D replica stays
out of the figure. The run without mismatch gives a worst error of −0.004·d0, and the 16
samples give worst errors of −0.060, −0.062, +0.069, +0.077, +0.037, −0.076, +0.035, +0.079,
−0.050, −0.102, +0.043, −0.113, −0.094, +0.027, −0.050 and +0.024·d0, so the worst over all is
−0.113·d0 and no sample meets ±0.02·d0 (``make dither-mc`` on commit 297e54c, schematic, 1,778 CPU
seconds and about 17 minutes on two cores). Over the samples each position spreads by 0.031 to
0.053·d0 (one standard deviation), and the spread does not grow along the line, so it comes from
each tap's own path rather than from the units in series
(``doc/failures/refbuf-tap-leg-mismatch.rst``).

Time digitizer
--------------

``python3 benches/t2d.py --corner C``. The T2D bench fails at both crossings, as it does at ss and
ff (see ``signoff/pending``); the ss_cold and ff_hot rows below are from the T2D before its edge
selects held the arbiter (commit dc3f85a) and were not rerun. With high and with low passives at tt
it passes with the figures of tt (development runs on commit 10b8aee, schematic, 387 and 379 CPU
seconds): the T2D has no kit resistor or capacitor.

.. list-table::
   :header-rows: 1

   * - Crossing
     - d0 REF first / FB first (ps)
     - t1/d0 REF first / FB first
     - CAL count at 400 / 600 / 800 MHz
     - Failures
   * - ss_cold
     - 38.68 / 38.63
     - fits empty; reads ±2 from 25 to 87 ps
     - 24 / 20 / 18
     - recovery measurement lost
   * - ff_hot
     - 31.16 / 31.11
     - 0.599 / 0.583
     - 25 / 22 / 20
     - t1 outside 15% of d0 both ways; the measurement after the recovery slot reads 9 for 4
   * - tt_rc_high, tt_rc_low
     - 31.12 / 31.13
     - 1.076 / 1.077
     - 25 / 22 / 20
     - none

Oscillator
----------

``python3 benches/dco.py --corner C``, on the ring and DAC of commit 82af328 (development runs on
commit 10b8aee, schematic, 375 to 392 CPU seconds each). Every DCO row is met at every crossing,
and the ring starts from its own operating point within 27 ns. The gain table by band, fitted to tt, ss and ff, misses its ±4%
line at ff_hot and tt_rc_high, which stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range (MHz)
     - Least overlap (%)
     - Pushing (%/%)
     - Core power at 600 MHz (mW)
     - Gain table error (%)
   * - ss_cold
     - 139.1 to 1271.1
     - 18.3
     - 0.181
     - 2.26
     - +2.5
   * - ff_hot
     - 160.5 to 1342.7
     - 28.5
     - 0.204
     - 3.06
     - −7.5
   * - tt_rc_high
     - 120.6 to 1141.2
     - 23.3
     - 0.167
     - 2.58
     - −7.8
   * - tt_rc_low
     - 181.9 to 1592.5
     - 22.9
     - 0.171
     - 3.09
     - +4.0
