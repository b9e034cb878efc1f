Slow regeneration of the first sense latch
==========================================

What was seen
-------------

The first cut of aurt_sense had a 3 x 0.5 um NMOS pair, a 1 x 0.5 um PMOS pair
and a 2 um tail. In bench/sense.sp at ss (1.55 V, 0 C, schematic), with 100 mV on
the data lines, the latch took 325 ps from sae to a differential of half the
supply, and q followed 580 to 600 ps after sae.

Cause
-----

The long channels gave the pair a low gm for its gate capacitance, and the weak
PMOS pair let the winning node fall to 0.89 V before it recovered.

Fix
---

The pair was made 6 x 0.3 um (later 5 x 0.3 um) for about the same gate area and
threshold mismatch, the PMOS pair 1.5 x 0.3 um and the tail 4 um. The same bench
now gives 153 ps to half the supply and 450 ps to q at ss.

Runs
----

Both results come from ``bench/sense.sp`` at ss, 1.55 V, 0 C, run while the first
landing (2baea4d) was designed. The commits and command lines of those runs are not
recorded.
