Latch nodes lag the bitline in a read
=====================================

What was seen
-------------

A read through one cell at row 0 of column 0 (one aurt_bit with four columns of
16 aurt_bitcell, wordline from a kit buffer, sae held low, schematic) showed the
latch differential far behind the bitline differential. With 1 um isolation
devices and the 6 x 0.3 um pair, the latch held 32 mV at tt and 21 mV at sf
when the bitline differential reached 450 mV.

Cause
-----

The bitline falls at 2 to 5 V/ns under the cell current, while the data line and
the latch node are charged through the mux PMOS (about 2.7 kOhm) and the two
isolation devices in series. The latch node carries about 20 fF, most of it the
NMOS pair gate, so the chain delays the latch by 100 to 400 ps, and the delay
grows as the bitline accelerates.

Fix
---

The isolation devices were widened to 2 um and the pair reduced to 5 x 0.3 um.
The latch differential at 450 mV on the bitline became 50 mV at tt, 57 mV at ss
and 31 mV at sf. The latch reaches 100 mV 90 to 180 ps after the bitline does,
and 300 mV 150 to 410 ps after it.

This is only partly fixed. The wider mux that would remove the lag breaks the
data-line budget, and a smaller pair raises the offset. sae must therefore be
timed on the latch node, not on the bitline, for example by taking the replica's
trip from its copy of the sense-amplifier input node.

Runs
----

The figures come from a one-cell read deck of aurt_bit run while the first landing
(2baea4d) was designed. The deck, its commit and its command are not recorded.
