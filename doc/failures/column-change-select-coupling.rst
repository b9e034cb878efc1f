Column change coupled the select rows into the data lines
========================================================

What was seen
-------------

With aurt_bit and aurt_replica taken from their extraction, the whole macro read with
the checkerboard in every row gave a bitline differential at sae that depended on the
column read before: 222 mV for a read of 0 from column 2 right after column 0 at fs,
1.55 V, 70 C, and 506 mV for a read of 1 from column 2 right after column 0 at sf,
1.55 V, 0 C, a ratio of 2.28 against the specification's 2.0. Every read was correct.
The read bench did not see it, because its two timed reads each followed a change of
column that coupled in favour of the value read.

The read bench now adds six reads of row 14 after a change of column, from column 2 to
each other column and back, each of a word that holds 0 in two bits and 1 in the other
two. On the drawing before the fix, at 1.55 V (``signoff sim signoff/aurt.toml read
--corner fs --at vdd=1.55 --at temp=70 --samples 0``, and sf at 0 C), in mV:

=========================================  ==============  ==============
Read (bits that read 0, bits that read 1)  fs, 70 C        sf, 0 C
=========================================  ==============  ==============
column 0 after column 2                    269, 236        457, 419
column 2 after column 0                    190, 254        352, 437
column 2 after column 1                    200, 243        361, 418
column 2 after column 3                    203, 240        368, 415
=========================================  ==============  ==============

The latch held 109 mV at sf for the read of 0 from column 2 after column 0.

Cause
-----

In the column tile the dl row ran between the csb0 and csb1 rows and dlb between csb1
and csb2, with about 0.85 fF from each data line to each neighbouring select row. The
selects change 0.4 to 0.9 ns after the precharge has let go of the data lines, so a
change of column left unequal charge steps on dl and dlb, which the newly selected
bitline pair shared: 1.35 fF net for a change between columns 0 and 2.

Fix
---

The data lines run side by side between two vss rows, csb0 to csb2 above them and csb3
at its own contacts below (document "Bit periphery layout", section "Column tile"). A
change of column now moves dl against dlb by at most 0.05 fF. DRC and LVS of every
drawn leaf pass, and the extraction is otherwise unchanged but for 0.29 fF more on dl
and 0.20 fF on dlb.

The same reads on the fixed drawing, in mV:

=========================================  ==============  ==============
Read (bits that read 0, bits that read 1)  fs, 70 C        sf, 0 C
=========================================  ==============  ==============
column 0 after column 2                    242, 258        422, 445
column 2 after column 0                    213, 228        380, 404
column 2 after column 1                    210, 230        371, 402
column 2 after column 3                    212, 226        376, 394
=========================================  ==============  ==============

The column read before no longer matters (column 2 reads within 3 mV of each other at
fs), but column 2 reads about 30 mV less than the other columns. Over every corner at
1.55 and 1.95 V (``signoff sim signoff/aurt.toml read --samples 0``) the bitline
differential spans 209.6 to 452.0 mV, a ratio of 2.16, and the latch input falls to
125.6 mV at sf, 1.55 V.

What remains
------------

In row 14, column 2 holds 1010 and the other columns 0101, so every unselected column
holds the opposite bit to the one read from column 2, and the same bit as the one read
from columns 0, 1 and 3 in two of three columns. Each column's mux couples 0.77 to
0.85 fF from its own-side bitline into its data line (bl into dl, blb into dlb),
through the bitline and data-line contacts that alternate down its six PMOS fingers. An
unselected column's bitline carries no data line and falls about three times as far as
the accessed one by sae (810 mV against 245 mV at fs), so it pulls its own side's data
line. The fs run repeated with these couplings moved to vss in its extracted netlist
(ngspice on a copy of the run folder) gave 236 to 257 mV for the same reads, reads of
0 within 3 mV and reads of 1 within 8 mV from column to column, and a latch input of
at least 156.5 mV. Moving the select-to-bitline couplings to vss as well changed the
figures by at most 4 mV.

The remaining spread between a read of 1 and a read of 0 (about 15 mV at fs and 23 mV
at sf) was first put down to the heavier bl side (0.31 fF more bitline in the array,
0.18 fF more on dl and 0.42 fF more on sa). Adding that difference to the blb side in
a copy of the extracted netlist later changed the reads by at most 2 mV, so it is not
the cause (failure note "Mux couplings favoured one side of the accessed pair").

With the select rows moved off the data lines, the read of 0 after a write, which
they had helped, gives 147.2 mV on the latch at sf, 1.55 V, and 149.1 mV at ss, 0 C,
against the project's 150 mV. The background that the read bench does not store
(words of columns 2 and 3 swapped) gives 148.7 mV at sf, 1.55 V, 0 C, where it gave
145.1 mV before the fix (``signoff sim ... -D benches=FOLDER`` with decks written from
the bench writer with those words swapped).

The mux's own-side coupling and the spread between the values are taken up in the
failure note "Mux couplings favoured one side of the accessed pair".
