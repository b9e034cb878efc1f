Sense latch lost its input when sae opened the isolation and the tail together
===============================================================================

What was seen
-------------

In the macro read bench at sf, 1.55 V (schematic), the first read after a write of
1111 returned 0. The latch nodes held 100 mV of the right sign as sae passed 0.35 V,
lost it within 50 ps, and then resolved the wrong way. Later reads of the same word
passed.

Cause
-----

sae drove the isolation devices and the latch tail at once. While sae rose through
the window where the isolation still conducted and the tail already drew current,
both latch nodes were pulled down while each was still tied to its data line. The
falling data line and the one held high by its bitline loaded the two nodes very
differently, and the common-mode fall turned into a differential error larger than
the signal.

Fix
---

The tail is now driven through two inverters from sae, about 50 ps behind it, so the
isolation has opened before the latch starts to regenerate. The same read then
resolved correctly at sf, 1.55 V with 131 mV on the latch nodes at sae.

Runs
----

The failing read and the read after the fix come from the macro read bench at sf,
1.55 V, run while the first landing (2baea4d) was designed. The commits and commands
of those runs are not recorded.
