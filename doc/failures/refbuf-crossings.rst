Dither steps short of d0/4 at the slow cold crossing
====================================================

With every loaded node carrying an NMOS and a PMOS capacitor, the dither steps met d0/4 at tt, ss and ff
but missed it at two crossings: by -11.19% at ss, 1.71 V and -40 C (ss_cold) and by +3.80% at ff, 1.71 V
and 125 C (ff_hot).

Cause
-----

The miss is the replica's own. All three steps moved together (8.498, 8.575 and 8.508 ps against 9.569
ps at ss_cold), the history effect stayed below 0.05% of d0/4, and CKREF_D kept its edge (52.3 ps at
ss_cold against 52.9 ps at ss). The d0 of the bench (38.27 ps at ss_cold and 30.91 ps at ff_hot) lies
within 1.1% of the chain slope that the T2D bench gives at the same crossings (38.68 and 31.16 ps), so
the reference is the T2D's own.

Each load device was also run without the other, at tt, ff, ss_cold and ff_hot. The table gives the added delay of the LSB
as a share of d0/4, for one unit of the old sizes.

.. list-table::
   :header-rows: 1

   * - Device and node
     - tt
     - ff
     - ss_cold
     - ff_hot
   * - NMOS on the rising node
     - 0.177
     - 0.188
     - 0.181
     - 0.178
   * - NMOS on the falling node
     - 0.181
     - 0.184
     - 0.151
     - 0.183
   * - PMOS on the rising node
     - 0.411
     - 0.430
     - 0.376
     - 0.428
   * - PMOS on the falling node
     - 0.222
     - 0.199
     - 0.182
     - 0.242

The rows are differences of runs with other devices beside them (NMOS units alone, NMOS units on the
falling nodes alone, PMOS units alone, and PMOS on rising with NMOS on falling nodes), scaled to one
unit, so they show the trend and are not exact. A device that is inverted from the start of its node's
edge (the NMOS on a falling node, the PMOS on a rising node) loses 8% to 17% against d0 at ss_cold. The
stage delay there is set largely by the wait for the input to pass a threshold that is over half of the
1.71 V supply, and a load that is charged from the start of the edge adds nothing to that wait. At
ff_hot the PMOS on a falling node grows with the lower threshold, which adds to the ff_hot error.
The NMOS on the rising node, which is inverted only once its node has passed the threshold, holds its
share at ss_cold. The split gives the PMOS on the falling node a loss there too, so it only
pointed to the pairing, which was then measured.

Attempts
--------

Each attempt was run at tt, ss, ff, ss_cold and ff_hot. Errors are the worst step against d0/4.

.. list-table::
   :header-rows: 1

   * - Load
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - Kept
   * - NMOS and PMOS on every node, W/L 0.525/0.5 and 1.25/0.5 (before)
     - -1.33
     - +1.27
     - +0.15
     - -11.19
     - +3.80
     - no
   * - the same at L = 0.15, W 1.75 and 4.17, so its thresholds match the next stage's gates
     - -8.31
     -
     -
     - -19.42
     - -1.14
     - no
   * - PMOS 1.52/0.5 on rising nodes, NMOS 0.64/0.5 on falling nodes
     - -28.97
     - -29.91
     - -26.60
     - -36.48
     - -26.55
     - no
   * - kit varactor (``cap_var_lvt``, 1/0.5) alone, well switched
     - -18.50
     -
     -
     - -27.52
     - -9.88
     - no
   * - NMOS 2.4/0.5 on rising nodes, PMOS 1.4/0.5 on falling nodes
     - -5.55
     - -5.62
     - -5.64
     - -5.31
     - -5.55
     - no
   * - the same at 2.56 and 1.49
     - +1.26
     - +0.93
     - +1.35
     - +3.46
     - +1.64
     - no
   * - the same at 2.53 and 1.47
     - -0.94
     - -0.96
     - -1.06
     - +2.28
     - -0.83
     - yes

The third attempt puts on each node the device that is inverted from the start of its edge, and it loses
11% at ss_cold against tt (mean step against d0/4 of 0.642 and 0.720), as the table of devices predicts.
The kit varactor's charge expression overflowed during the operating point at ss_cold, so it was
measured there with the operating point skipped. Being free of thresholds, it lost 13% against d0 at
ss_cold and gained 11% at ff_hot, so it was not pursued. The last three attempts pair the devices the
other way and differ only in size.

Fix
---

A rising node carries an NMOS capacitor (2.53/0.5) and a falling node a PMOS capacitor (1.47/0.5), so
each load is inverted only after its node has passed the threshold, and its share of the delay follows
the stage's own wait for the threshold. Each load subcircuit bypasses its own control. Every step then
lies within 2.3% of d0/4 at all five contexts.

.. list-table::
   :header-rows: 1

   * - Context
     - Steps (ps)
     - d0/4 (ps)
     - Worst error (%)
     - History (%)
     - CKREF_D edge (ps)
     - Power (uW)
     - CPU (s)
   * - tt
     - 7.655, 7.729, 7.699
     - 7.727
     - -0.94
     - 0.10
     - 42.2
     - 189.5
     - 45.3
   * - ss
     - 9.889, 9.881, 9.960
     - 9.977
     - -0.96
     - 0.04
     - 52.9
     - 176.0
     - 50.9
   * - ff
     - 5.947, 6.026, 5.966
     - 6.011
     - -1.06
     - 0.13
     - 34.3
     - 206.4
     - 53.0
   * - ss_cold
     - 9.508, 9.787, 9.526
     - 9.568
     - +2.28
     - 0.05
     - 52.3
     - 162.5
     - 53.9
   * - ff_hot
     - 7.717, 7.662, 7.769
     - 7.726
     - -0.83
     - 0.06
     - 42.1
     - 187.1
     - 50.6

The block has no kit resistor or capacitor, so tt with high and with low passives gives the tt figures.
At ss_cold the MSB adds 2.9% more than twice the LSB, which sets the worst step there.

Run: dither bench, development runs at tt, ss, ff, ss_cold, ff_hot, tt_rc_high and tt_rc_low
(schematic).
