Model loses FB edges of a diverging loop
========================================

The first cut of ``simulate`` stopped the ring three reference periods after the last REF
edge. In the wrong-sign case (gains negated, 0.6 ns step at cycle 100, 400 cycles on the ideal
test corner) the fine code ran to 0 and FB fell more than three periods behind REF, so the last
FB edges were never produced and their errors came back as NaN. A test on the final error then
compared against NaN.

The ring now runs on with its last code, one reference period at a time and at most
4 * cycles + 8 periods, until every FB edge that pairs with a REF edge is out. The same run
gives a final error of about 233 ns with the fine code at 0.
