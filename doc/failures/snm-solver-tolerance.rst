Noisy butterfly curves at default tolerances
============================================

What was seen
-------------

The first butterfly deck ran with ngspice's default tolerances. At tt, 1.55 V and
25 C the qb curve against a forced q wandered by about 1 mV from point to point on
its flat top, and at q = 0 it sat 1.3 mV above vdda.

Cause
-----

The Newton loop stops once a node moves less than reltol times its voltage, and the
default reltol of 1e-3 allows 1.5 mV at 1.55 V. That error is of the order of the
spread that the mismatch samples are meant to resolve.

Fix
---

The noise margin deck sets ``reltol=1e-6``, ``vntol=1e-9`` and ``abstol=1e-15``.
The flat top then stays within 2 uV of vdda and the curves are smooth. A run still
takes about 1.3 s a sample.

Runs
----

The curves come from ``bench/snm.py`` at tt, 1.55 V, 25 C, run while the first
landing (2baea4d) was designed, before and after the tolerances were tightened. The
commits and command lines of those runs are not recorded.
