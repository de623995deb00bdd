PFD reset delay cell fails at the slow corner
=============================================

The first reset path used the kit delay cell ``sky130_fd_sc_hd__dlygate4sd3_1``. At tt and ff the PFD
worked, with UP/DN pulses of 718 and 523 ps at zero phase error. At ss (1.71 V, 125 C) ngspice stopped
before the transient with a BSIM4 parameter check failure ("Dsub is negative", "Pclm is not positive") on
the cell's ``pfet_01v8_hvt`` of 0.42 um by 0.5 um, so no simulation ran.

Cause
-----

That width and length fall in a bin of the slow-corner model set whose parameters are out of range. The
fault is in the model card, not in the circuit.

Fix
---

The delay is made by ``sky130_fd_sc_hd__clkdlybuf4s50_1``, whose long devices are 0.65 and 0.82 um wide
and sit in valid bins. The reset pulse is then 646 ps at tt, 884 ps at ss and 488 ps at ff, above the
250 ps needed to avoid a dead zone.

Run: a development deck of the PFD alone (schematic, ss).
