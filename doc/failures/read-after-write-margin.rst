Reads right after a write of 1 failed at sf
===========================================

What was seen
-------------

The pattern bench at sf, 1.55 V, 0 C (schematic) gave 96 wrong bits out of 528.
Every wrong read came right after a write of 1111 to another column of the same row,
and returned the wrong word whatever its data. A short deck with the same three
cycles repeated the failure, and at tt, ss, ff and fs the pattern passed.

Cause
-----

When the tail of the sense latch turned on, the latch nodes held only about 120 mV,
because the latch follows the bitline through the column mux and two PMOS isolation
devices and lags it by 100 to 400 ps. In the cycle after a write of 1 some effect of
the write, which was not isolated further, cost the latch more than that margin and
it resolved the wrong way. The same latch alone, started from the same node voltages,
resolved correctly.

Fix
---

The copy of the trip inverter was taken out of the rwl lead chain in the decoder, so
sae fires about 100 ps later against the bitline. The latch input at sae in the read
bench at sf, 1.55 V rose from 135 mV to 227 mV, and the three-cycle deck passed. The
bitline differential at sae rose by about 150 mV at every corner.
