Read timing that moved with the solver's truncation tolerance
=============================================================

What was seen
-------------

The read bench of the first landing (39 cycles, schematic, ss, 1.55 V, 0 C) ran with
``tran 0.1n T 0 1n`` and ngspice's default tolerances. The same deck was rerun with
the largest step held to 25 ps and to 12.5 ps, and with other truncation settings.
The worst difference over the timed reads, against the 12.5 ps run, was:

.. list-table::
   :header-rows: 1

   * - Run
     - Iterations
     - Access
     - Wordline rise
     - Latch input at sae
   * - default (trtol 7), steps up to 1 ns
     - 21,772
     - +269 ps
     - +107 ps
     - -29 mV
   * - steps up to 100 ps
     - 35,934
     - +145 ps
     - +49 ps
     - -19 mV
   * - steps up to 50 ps
     - 58,961
     - +36 ps
     - +10 ps
     - -5 mV
   * - steps up to 25 ps
     - 107,058
     - +10 ps
     - +2 ps
     - -1 mV
   * - trtol 3
     - 31,168
     - +72 ps
     - +16 ps
     - -13 mV
   * - trtol 2
     - 35,464
     - +35 ps
     - +14 ps
     - -2 mV
   * - trtol 1
     - 43,075
     - -2 ps
     - +10 ps
     - -2 mV

The 12.5 ps run took 202,611 iterations.

Turning device bypass off moved no figure by more than the default run's own error.
A larger charge tolerance (``chgtol=1e-13``) with 1 ns steps cut the iterations by a
third, but q then changed before sae and one read returned the wrong word.

Cause
-----

At trtol 7 the truncation error allowed at each step is seven times ngspice's own
estimate, and the trapezoidal steps grow long on slow edges. Most of the error was
in such edges: clock to wordline came out 158 ps late and the wordline rise 107 ps
slow. A bound on the largest step mends it only at 50 ps or less, which costs far
more than a tighter trtol.

Fix
---

The read bench sets ``trtol=1``, which agrees with the 12.5 ps run within 10 ps and
2 mV at twice the default run's iterations. The pattern bench keeps the default
tolerance because it checks only the data bits; its step-halving run is listed in
``signoff/pending``.

Runs
----

Every run in the table is the first landing's 39-cycle read bench on its own
circuits (2baea4d) at ss, 1.55 V, 0 C, changed only in its ``tran`` line or options,
and recorded with 9f27d78. The altered decks and their command lines were not
committed.
