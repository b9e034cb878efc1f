Mux couplings favoured one side of the accessed pair
====================================================

What was seen
-------------

With the data lines shielded from the select rows (bb399ca), the read bench's reads
after a change of column still spanned 209.6 to 452.0 mV over the corners and
supplies, a ratio of 2.16 against the specification's 2.0, and the latch input fell
to 125.6 mV at sf, 1.55 V, 0 C (clean-clone CI of bb399ca). At fs, 1.55 V, 70 C
column 2 of row 14, which holds the word opposite to the other three columns, read
about 30 mV less than columns 0, 1 and 3, the column read before moved a read of
column 2 by up to 4 mV, and a read of 1 came out about 15 mV above a read of 0.

Cause
-----

Three couplings of the column tile act after the precharge has let go of the
bitlines and data lines.

- Each column's mux coupled 0.76 to 0.85 fF from its own-side bitline into its data
  line. About 0.3 fF of it is the bitline's metal1 beside the data line's metal1
  column and 0.045 fF each pair of neighbouring li rows of the six PMOS fingers,
  whose bitline and data-line rows alternate and both ran the diffusion's width. An
  unselected bitline falls about three times as far as the accessed one (810
  against 245 mV at fs), so an unselected column moved the differential by about
  15 mV between holding the bit read and holding the other.
- The csb risers of columns 0 to 2 climbed between their column's blb and the next
  column's bl, with 0.33 to 0.42 fF into blb against 0.09 to 0.11 fF into bl, and
  0.20 to 0.26 fF into the next column's bl. The selects change after the precharge has let go, so a
  change of column from c to c + 1 lifted bl of c + 1 as csb of c rose.
- pre_n couples 0.29 fF into sa and 0.12 fF into sab, because the latch channel's
  pre_n row runs beside sa. The fs run of the mirrored mux below, repeated with
  0.17 fF of that coupling moved to vss on both nets in a copy of the run folder,
  brought the spread between a read of 1 and a read of 0 from 12 to 6 or 7 mV.

The heavier bl side, which the failure note "Column change coupled the select rows
into the data lines" first named, is not a cause: 0.31 fF, 0.18 fF and 0.42 fF added
to blb, dlb and sab in a copy of the fs run folder, whose own-side mux couplings
were already moved to vss, changed the reads by at most 2 mV.

Fix
---

The mux is one drawing mirrored about an axis 1.18 um into the column, and every
shape of a select stands on that axis: the PMOS strap and its contact under the
PMOS with the csb riser, and the NMOS strap with each cs contact on or beside its
own row. Below the precharge bl steps left to 0.35 um to leave the axis room. Each
PMOS finger row has one licon, the bitline's at the outer end of the diffusion and
the data line's at the inner end, and the bitline's metal1 stops at the PMOS, from
where an li strap takes it on to the NMOS. A vss row now runs between sa and
pre_n in the latch channel, and the bit is 0.46 um taller (document "Bit periphery
layout", sections "Column tile" and "Latch core"). DRC and LVS of every drawn leaf
and the slice pass.

On the extraction, a bitline couples 0.37 to 0.41 fF into its data line, a
column's csb couples into its bl and blb within 0.02 fF of each other and at most
0.05 fF into the next column's bl, pre_n couples 0.16 fF into sa and 0.11 fF into
sab, and dl and dlb lose 1.6 and 1.5 fF. With two licons a row and the bitline's
metal1 down to the NMOS, the mirrored mux couples 0.76 to 0.83 fF.

The single licons cost contact resistance, which the extraction does not carry. At
the kit's 585 ohm a p-diffusion contact (Magic's technology file), they add about
170 ohm to each 4.5 um PMOS, and at 12.8 ohm a square the li strap adds about 50 ohm
to each NMOS. Before the strap and the vss row were drawn, the fs and sf, 1.55 V
reads were repeated with each PMOS finger's share added as resistors in copies of
the run folders (1170 ohm on a finger's inner side and 585 ohm on an end row for
one licon a row, 585 and 292 ohm for two). With the resistors, in mV:

====================  ================  ================
Drawing               fs, 70 C          sf, 0 C
====================  ================  ================
one licon a row       238 to 264,       412 to 455,
                      latch 145         latch 140
two licons a row      223 to 261,       392 to 457,
                      latch 137         latch 132
====================  ================  ================

One licon a row stays ahead with its resistance counted. The resistance lifts the
bitline differential by about 10 mV, because the bitline sees less of its data
line, and takes 2 to 4 mV from the latch input.

The read bench now also reads row 13, which holds 0101 in every column, from
column 0 right after column 2, so that every unselected column holds the bit read.
Before the li strap and the vss row were drawn, that read gave 462 mV at sf, 1.95 V,
0 C, a ratio of 2.02 against 229 mV at fs. The reads of the drawing of fa00f0f
(``signoff sim signoff/aurt.toml read --corner fs --at vdd=1.55 --at temp=70
--samples 0``, and sf at 0 C), in mV:

=========================================  ==============  ==============
Read (bits that read 0, bits that read 1)  fs, 1.55 V      sf, 1.95 V
=========================================  ==============  ==============
column 3 of row 15 after a write           242             426
column 2 of row 15 after a write           251             438
column 0 after column 2                    241, 252        422, 439
column 2 after column 0                    233, 241        413, 423
column 1 after column 2                    243, 252        428, 442
column 2 after column 1                    233, 241        411, 421
column 3 after column 2                    246, 252        434, 442
column 2 after column 3                    232, 241        411, 422
row 13, column 0 after column 2            248, 259        436, 453
=========================================  ==============  ==============

The column read before moves a read by at most 2 mV. At these points the
differential spans 232 to 453 mV, a ratio of 1.95, and the latch input is at least
151 mV at fs, 1.55 V and 148 mV at sf, 1.55 V, 0 C.

What remains
------------

An unselected column still moves the differential by 5 to 6 mV at fs between
holding the bit read and holding the other (row 13 against column 2 of row 14), and
a read of 1 still comes out 8 to 11 mV above a read of 0 at fs and 10 to 17 mV at
sf, 1.95 V. Over every corner and supply in the clean-clone CI run of fa00f0f the
differential spans 232.2 mV (fs, 1.55 V) to 453.2 mV (sf, 1.95 V), a ratio of 1.95,
and the latch input falls to 148.2 mV at sf, 1.55 V, 0 C, under the project's 150 mV,
where latch_input stays in ``signoff/pending``.
