Settling time at tt against the model after the bias hold
=========================================================

What failed
-----------
The CI run on commit 30ceb1d missed model_settling at tt. The settling run settled in 501.1 ns against
the model's 619.3 ns (23.6%, limit 20%), where commit 7b29780 had given 581.6 against 627.2 ns. At ss
the run settled in 749.3 ns (651.0 before) against 723.9 ns, 3.4%, and at ff in 671.2 ns against
597.9 ns, 10.9%. lock_error at tt went from 8.1 to 18.9 ps.

What is known
-------------
The settling deck holds no transistor DCO or bias. Between the two runs its inputs changed in the DCO
table and pole at the lock code (band 5, code 114 at tt), which moved by 0.1 to 0.3% with the bias's
start-up hold, and in the logic's package, where only the sequencer's wait changed. The preset start
that the deck uses waits its own four cycles. In the same run, the loop bench's T2D transfer at tt read
t1 at 1.03·d0 REF first, while the T2D bench of ``signoff/rodac_t2d.toml`` read 1.125 as before.

Cause
-----
Not found yet. Either the 10% settling band turns small input changes into a jump of a whole
ring-down half period, as the earlier 150 ps band did, or an input moved more than the figures above
show. The row stands in ``signoff/pending``.
