T2D chain end lands after the next reference edge at the slow corner
====================================================================

At ss the chain spanned 9.2 ns, the first stage switched 1.2 ns after the REF pin and the capture came
1.65 ns after the stop, so a saturated interval was written about 12 ns after its reference edge, past
the next one.

Cause
-----

The chain spans 165.6 stage delays d0, so only a shorter d0 can shorten it with r and the stage
count kept. Wider stage inverters did not help at first: with stages 2.5 and 4 times wider, d0 at ss
stayed at 45 ps, because the odd stages pull down through one shared footer (two 4 um fingers) and the
even stages pull up through one shared header (four fingers), and these limited the stage current.

Fix
---

Stage inverters are 7.6/3.2 um, four times the old size, with a footer of eight and a header of
sixteen 4 um fingers, and the stage loads scaled to keep r at 1.14. d0 is 37 ps at ss, 29 ps at tt and
22 ps at ff, and the chain end comes 7.7 ns after the REF pin at ss. The capture window now opens from
the buffered done signal, together with the freeze phases, instead of after a further delay cell. A
saturated code is written 0.5 ns before the next reference edge at ss.

Run: development decks of the chain alone at ss with the shared footer (d0 45.7 ps) and the scaled
footer (d0 37.4 ps), then the whole block at ss (schematic).
