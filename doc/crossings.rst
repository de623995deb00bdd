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

``python3 benches/dither.py --corner C``. The dither steps must lie within 3% of d0/4, with d0
measured on the T2D's own stage in the same run. Every crossing meets it (development runs of the
dither bench on commit 0a62a49, schematic).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Steps (ps)
     - d0/4 (ps)
     - Worst step error (%)
     - Result
   * - ss_cold
     - 9.508, 9.787, 9.526
     - 9.568
     - +2.28
     - met
   * - ff_hot
     - 7.717, 7.662, 7.769
     - 7.726
     - −0.83
     - met
   * - tt_rc_high, tt_rc_low
     - 7.655, 7.729, 7.699
     - 7.727
     - −0.94
     - met

The earlier loads, an NMOS and a PMOS capacitor on every node, missed by −11.2% at ss_cold and
+3.8% at ff_hot; the cause and the attempts are in ``doc/failures/refbuf-crossings.rst``. ss_cold
keeps only 0.7% of margin.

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
