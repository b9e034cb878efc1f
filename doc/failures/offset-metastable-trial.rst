Undecided trials in the offset search
=====================================

What was seen
-------------

In the first offset runs (tt, mismatch sample 1, schematic), the trial at
-3.0 mV left q at 1.15 V when it was sampled 0.85 ns after sae, and the run
failed as undecided.

Cause
-----

A trial within about 0.1 mV of the threshold leaves both latch nodes near
0.7 V, where the NMOS pair is barely on. There the latch regenerates with a
time constant of about 70 ps instead of the 20 ps it has from a precharged start,
and both set and reset fall until it resolves.

Fix
---

q is now sampled 2.35 ns after sae, which leaves more than 30 time constants. An
undecided q still fails the sample. In a read the input is at least 100 mV, so
the normal access is not affected.

Runs
----

The failing run was the offset bench (``bench/offset.py``) at tt with mismatch
sample 1, made while the first landing (2baea4d) was designed. Its commit and
command are not recorded. The log of a later run of the same sample, after the fix,
is kept as ``tests/cases/offset_tt_sample1.log``.
