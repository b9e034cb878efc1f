Lobes taken from the wrong side of a lone crossing
==================================================

What was seen
-------------

The first lobe measurement took the largest gap of each sign between the rotated
curves over their whole overlap. Two straight-line inverters of gain 0.5, which
cross once and hold no state, came out with 400 mV in each lobe instead of 0 mV.

Cause
-----

On a healthy butterfly the gap is positive only in the q-low lobe and negative only
in the q-high lobe, apart from slivers beyond the stable points. When the curves
cross once, each side of that crossing keeps one sign over a wide region that is no
lobe, so a cell that had lost a state could still have passed.

Fix
---

``aurt.snm.butterfly_lobes`` now splits the curves at the metastable point, the one
crossing where qb(q) passes from above q(qb) to below it. The q-low lobe lies before
it and the q-high lobe after it. Without such a crossing the cell has no margin and
both lobes are 0. More than one such crossing raises an error. The test
``test_single_stable_point_has_no_margin`` covers this case.

Runs
----

The case of two straight-line inverters is the test
``test_single_stable_point_has_no_margin`` in ``tests/test_snm.py``, which ``make
test`` runs. The first measurement's 400 mV on that case was not kept in a test log.
