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

The decoder's rwl wire is now the dummy row's own wordline (9 x 0.823 fF) plus
the drawn replica column's rwl (7.82 fF), 15.2 fF in all. The read bench then
gave 156.4 mV on the latch and 257 mV on the bitline at fs, 1.55 V, 70 C, and
168.6 mV, 366 mV and 3.33 ns access at ss, 1.55 V, 0 C.

Giving rbl and rblb the drawn column's 9.13 and 9.12 fF in the macro as well
gave 160.8 mV at fs, 172.6 mV at ss and at most 459 mV of bitline differential
at sf, 1.55 V. That change was not kept, because the slice bench's writer copies
the macro's replica estimates into its deck. Those estimates (8 fF) should take
the drawn figures when the slice bench is next written. With rwl at a plain
wordline's 13.17 fF and the drawn rbl, fs gave 155.3 mV.
