DCO ring flicker from the current mirror and the bias
=====================================================

What failed
-----------
The ring's current path set its phase noise. One 8 um by 0.5 um NMOS diode took the whole DAC current
and was mirrored into every 0.5 um tail, which gave about -78 dBc/Hz at 1 MHz from 600 MHz (tt).

Cause
-----
Short, undegenerated devices have a large relative flicker current, and the diode's noise is common
to every tail, so it moves the frequency with the full gain alpha. Once the mirror was long and
degenerated, the same analysis showed the bias next: the beta multiplier's flicker reached the DAC
sources through VPB and the fine reference through VPF. It had been hidden in the first trials
because the degenerated diode raised the current node until the DAC left saturation, which shunts
the DAC's own noise (see the note on the DAC switch headroom).

Fix
---
Each tail is four unit sinks, each latch tail two and the diode two, every unit a long NMOS over a
high-resistance poly resistor of its own (now 12 um by 1 um in the tails and 18 um by 1.5 um in the
diode, over 4 um of poly). The DAC sources and the multiplier's PMOS are 16 um by 8 um. VPB, VNB and VPF pass 500 kohm and 1 pF filters (corner about 320 kHz), which settle
in about 3 us.

Result
------
``benches/ring_noise.py`` estimates the current-path phase noise from ``.noise`` at the ring's
operating point. With the final sinks (2.5 um resistors, see the notes on the degeneration headroom
and the pushing), the DCO bench gives at 600 MHz:

======  ================  =========  =====  ===============  ======
corner  L at 1 MHz         DAC c3     c2     mirror, tails c3  c2
======  ================  =========  =====  ===============  ======
tt      -88.8 dBc/Hz       5.01e8     502    2.92e8           36
ss      -91.7 dBc/Hz       2.77e8     260    1.12e8           31
======  ================  =========  =====  ===============  ======

The DAC columns include the thermal noise of the diode's own degeneration resistors, which reaches
every tail through the diode voltage. The ring's own devices, from 20 charge kicks and their channel
thermal noise along the cycle, added a white term of about c2 = 1.0e3 (-90 dBc/Hz at 1 MHz) at tt with
4 um resistors. The targets of -98 dBc/Hz at tt and -95 dBc/Hz at ss are not met. The DAC sources, the
bias filter corner, the ring's small swing and the degeneration that the DAC's headroom at ss allows
are what remain. The note on the phase noise takes these up.

Run
---
Operating-point and ``.noise`` decks of the DCO at tt, band 6, codes 0, 512 and 1023, in development
runs, with the bias and then the DAC replaced by noiseless sources to split the contributions.
