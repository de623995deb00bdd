Dither taps of a plain stage line cannot step 5·d0/8
====================================================

Eight dither positions in steps of 5·d0/8 need a rising edge every 5·d0/8 along the line. A plain
line of inverters with the T2D stage's drive devices (PMOS 7.6/0.15 µm, NMOS 3.2/0.15 µm), each loaded
only by the next, steps 0.777·d0 at tt, 0.775·d0 at ss and 0.776·d0 at ff, and 0.84 to 0.85·d0 with
the T2D's shared footer and header; d0 is the T2D stage delay measured beside it. Only every other node
of such a line rises, so its rising edges lie 1.55·d0 apart.

Cause
-----

The T2D stage carries about 30% more load than a stage driving its own copy (snapshot input, reset
devices, load device and wire), so a unit of the same devices can be at best about 0.78·d0, and its
polarity alternates.

Fix
---

The line is pseudo-differential: each unit holds a true and a complement inverter of the stage's
devices, so one of them rises at every unit, and each node is also driven from the other line two units
back. The feed-forward sets the step (skip inverters of 2 µm NMOS give 0.634·d0 at tt, 0.638 at ss and
ff, without tap loads) and pulls both lines into step, so rise and fall delays average as in d0. A
weak cross-coupled pair holds the lines complementary. With the complement line started from an
inverter and the true line straight from CKREF, the lines started one inverter apart: with four lead
units the first step was still 1.3 ps long at tt, with six 0.5 ps short, and with eight and a
stronger feed-forward 0.01·d0 long at tt and 0.018·d0 at ss. The true line now starts through an
always-on pass gate that stands in for the inverter, and the taps start after eight lead units; the
steps then lie between 0.620 and 0.626·d0 at tt, with no long first step.

Run: exploration decks of the plain and the differential line beside the T2D replica chain at tt, ss,
ff and ss_cold (schematic); dither bench at tt (schematic).
