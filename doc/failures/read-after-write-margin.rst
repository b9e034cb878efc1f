Reads right after a write of 1 failed at sf
===========================================

What was seen
-------------

The pattern bench at sf, 1.55 V, 0 C (schematic, first landing) gave 96 wrong bits out
of 528. Every wrong read came right after a write of 1111 to another column of the same
row, and a short deck with the same three cycles repeated the failure. The latch held
120 to 135 mV at sae in those reads. Firing sae about 80 ps later (the trip inverter's
copy taken out of the rwl lead) raised it to 227 mV, and the failure went away, but the
effect of the write was not found then.

Cause
-----

The write has no physical effect on the next read. The failure came from ngspice's
truncation error at its default trtol of 7, under which the pattern bench and the short
deck took steps of up to 1 ns.

The first landing's circuit was rerun with the trip inverter's copy back in the lead,
at sf 1.55 V 0 C, in a deck with three reads of row 15 column 3: after a read, right
after a write of 1111 to column 2 of the same row, and after a write of 1111 to row 14.
At trtol 1 the three reads agree within 3 mV at every node of bit 0 before the wordline
rises and at sae. The latch input at sae was 186, 189 and 190 mV, and the bitline,
data-line and latch-node voltages at the wordline's 10 percent point agreed within 1 mV.
The only node that differed was the tail of the latch, 38 mV higher after a write, which
moved the latch input by less than 3 mV. In a write, rd is low, so the rd-gated isolation
device held the latch node at 1.575 V while its data line sat at 0 V.

==========================================  =====  ===========================  ============
Run at sf, 1.55 V, 0 C                      trtol  Latch input at sae           Reads
==========================================  =====  ===========================  ============
three-case deck, lead with the trip copy    1      186, 189 and 190 mV          correct
same deck                                   7      137, 149 and 164 mV          correct
first 88 pattern cycles, first landing      7      112 mV after each write      12 bits wrong
same cycles                                 1      187 to 195 mV                0 wrong
==========================================  =====  ===========================  ============

With the same netlist and stimulus, only the tolerance decided whether the reads after a
write failed. At trtol 7 the wrong reads also moved to other cycles (reads after a read,
and after a deselected write) as the lead changed, as numerical error does.

Fix
---

The read bench runs at trtol 1, and both the read and the pattern bench now bound the
time step in every sense window with a breakpoint source. The later sae of the first fix
was kept until the read path was reworked. The reworked path has one isolation device a
side, whose gate is held at vdd while rd is low, so that device carries the isolation in
writes. The read bench now times each read right after a write of the opposite word to
the other column of the row.

Runs
----

The 96 wrong bits came from the pattern bench at sf, 1.55 V, 0 C on the circuits of
the first landing (2baea4d). The three-case deck and the 88-cycle cut of the pattern
bench were run on the same circuits for the cause given here, which was recorded
with 9f02328. Those decks were not committed, and their command lines are not
recorded.
