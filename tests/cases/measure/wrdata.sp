two sines written in the four wrdata layouts read by the measure tests
* run with ngspice -b wrdata.sp in this folder, it writes pairs.txt, pairs_named.txt, single.txt and single_bare.txt
* v(a) rises through 0 at 0, 10 and 20 ns, v(b) leads it by 90 degrees about 0.5 V
va a 0 sin(0 1 100meg)
vb b 0 sin(0.5 0.8 100meg 0 0 90)
ra a 0 1k
rb b 0 1k
.option method=trap
.control
set num_threads=1
tran 0.4n 20n
wrdata pairs.txt v(a) v(b)
set wr_vecnames
wrdata pairs_named.txt v(a) v(b)
set wr_singlescale
wrdata single.txt v(a) v(b)
unset wr_vecnames
wrdata single_bare.txt v(a) v(b)
.endc
.end
