Replica left behind by the drawn array wire
===========================================

What was seen
-------------

Once the array took its wire from the drawn cell (9.54 fF on a bitline and
13.17 fF on a wordline, against 8 and 7 fF before), the read bench on the
schematic macro missed the latch_input row: 141.0 mV at ss, 1.55 V, 0 C and
134.5 mV at fs, 1.55 V, against at least 150 mV. The same bench on the tree
before the change gave 167.1 and 157.1 mV
(``signoff sim signoff/aurt.toml read --corner fs --at vdd=1.55 --samples 0``).

Cause
-----

The replica still carried the old estimates: 8 fF on rbl in the macro and 7 fF
of rwl wire in the decoder. The accessed wordline rose more slowly and the
accessed bitline was heavier, while rwl and rbl were not, so the replica tripped
early and sae came with a smaller differential.

Fix
---

The replica bitlines take the drawn column's extracted wire (9.13 and 9.12 fF),
and the decoder's rwl wire is the dummy row's own wordline (9 x 0.823 fF) plus
the drawn column's rwl (7.82 fF), 15.2 fF in all. The read bench at fs, 1.55 V,
70 C then gave 160.8 mV on the latch and 263 mV on the bitline. With rwl at a
wordline's 13.17 fF instead it gave 155.3 mV.
