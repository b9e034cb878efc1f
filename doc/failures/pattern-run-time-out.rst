Pattern runs past the bench's time-out
======================================

What was seen
-------------

In the clean-clone CI runs of f52f07e and 5a0843b on an 8-core machine, all six pattern
runs were stopped at the bench's 60-minute time-out, and the whole CI run passed its
120 minutes. Run by hand without a time-out, the same six decks took 3670 to 3986 s each,
with 39,158 to 41,345 accepted time points and about 185,000 iterations. The same deck had
taken 2106 to 2388 s in the clean-clone CI run of fa00f0f on another machine, so this one
runs about 1.65 times slower.

Cause
-----

A 66-cycle cut of the pattern bench at tt, 1.8 V, 25 C showed where the time went. The
matrix load, which evaluates every transistor, took 73 percent of the analysis, so the
time follows the iterations. Each accepted point took about six iterations, whatever the
iteration limit, the current and voltage tolerances or device bypass.

The breakpoint source that bounded the step in each sense window put a breakpoint every
80 ps. After each breakpoint ngspice cuts its step to a tenth of the gap and doubles it
back, so the steps in a read window had a median of 14 ps, not 80 ps, and the windows held
53 percent of the accepted points. Without the windows the cut took 5386 points instead of
9786 and 25 percent fewer iterations. Of the steps it then tried, 19 percent were rejected
by the truncation-error test at ngspice's default trtol of 7.

Fix
---

The pattern deck now bounds each sense window with a sine and a cosine of 3.6 GHz, each
across 1 pF and switched on by a PWL envelope whose corners are the only breakpoints. The
solver holds their charge within its truncation error. The window starts at 0.5 ns, as in
the read deck, and the deck runs at trtol=20, because it checks the data bits alone. On
the 66-cycle cut the steps in the read windows had a median of 78 ps and reached at most
93 ps (14 and 43 ps with the breakpoints), and the cut took 28,694 iterations against
45,075, with 244 rejected points against 883. Every bit was read correctly.

The read deck keeps its breakpoint source. A sine pair bounding its windows to 6 ps took
more iterations than the breakpoints, and breakpoints every 50 ps moved its latch
figures by up to 4 percent.

Runs
----

The 66-cycle cut (the first 18 write cycles, 32 cycles of reads each followed by a write of
the inverse, and 16 reads) was written from the functions of ``scripts/gen_benches.py``
by a one-off script that was not committed, and run with ngspice on the netlist that
signoff wrote for the tt pattern run of the clean-clone CI of f52f07e, with the bit and
the replica extracted. Each setting is in "Records outside CI", section "Pattern run
cost", with its counts. The whole deck was then run at three points before the CI run
("Records outside CI", section "Step bound halved"). In the clean-clone CI run of 35f15be
on the slower machine, the six pattern runs took 1906 to 2094 s with 0 wrong bits, and
the whole run 89.8 minutes.
