Read path retuned for the drawn periphery
=========================================

What was seen
-------------

The first macro read with every bit taken from the extraction of the pitch-matched
aurt_bit (``signoff sim signoff/aurt.toml read --corner ss --at vdd=1.55 --at temp=0``,
bit of 474fa81, replica still schematic) gave a bitline differential at sae of 604 to
626 mV against the 500 mV row, and the tail followed sae by 295 ps. rwl rose 13 ps
after the wordline instead of about 200 ps ahead of it.

Cause
-----

Three causes, each traced in the waveforms of the runs below.

- rd crosses all four drawn bits. On a buf_2 it reached the decoder about 200 ps late,
  and the replica wordline waits for it, so rwl lost its lead.
- The tail-delay inverters were sized for a schematic tail gate without wire, so the
  tail followed sae by 224 to 295 ps on the drawn bit.
- With the drawn wire on the data line (9 to 10 fF) and the latch node (6 to 7 fF), the
  latch saw only a third of the bitline differential at sf, 1.55 V, where the mux and
  isolation PMOS are slow. The latch_input row (at least 150 mV) and the bitline_cap
  row (at most 500 mV) then leave no room at sf: the latch reached 150 mV only where the
  bitline was already near 500 mV.

Fix
---

rd is driven from a buf_8 and sae from a 12 um driver. The tail-delay inverters are
0.84/1.68 and 1.5/3.0 um. The mux PMOS is 4.5 um (six fingers) and the isolation PMOS
4 um, and the latch-node buffers are minimum size, so that the latch keeps about two
fifths of the bitline differential at sf. The replica keeps seven driven cells, and its
path copy is drawn from the bit's own tables, so the same resize reaches it.

Attempts
--------

Each row is the read bench on the extracted bits (``signoff sim signoff/aurt.toml read``
at the points named), on scratch copies of the commits named. Figures are the two timed
reads, read 0 and read 1.

==================================================  ==========  ===============  ===============
Change                                              Point       Bitline at sae   Latch at sae
==================================================  ==========  ===============  ===============
bit of 474fa81, schematic replica without wire      ss 0 C      604, 626 mV      237, 244 mV
bit of 5a4ce36, rd on a buf_8                       ss 0 C      300, 319 mV      110, 120 mV
and a replica loaded like the bit (estimates),      sf 0 C      462, 489 mV      147, 155 mV
sae driver 12 um, tail-delay inverters widened      fs 70 C     262, 278 mV      154, 167 mV
and isolation PMOS 4 um                             sf 0 C      468, 497 mV      150, 158 mV
drawn replica, seven driven cells, bit 294c561      sf 0 C      497, 523 mV      161, 168 mV
the same, eight driven cells                        sf 0 C      462, 487 mV      148, 156 mV
seven cells, 4.5 fF less on rbl (estimate only)     sf 0 C      468, 492 mV      150, 158 mV
seven cells, minimum buffers, isolation 4 um        sf 0 C      508, 536 mV      165, 173 mV
and 2 um more mux PMOS on the read columns          sf 0 C      420, 443 mV      174, 181 mV
mux PMOS drawn at 4.5 um, 8af7302                      sf 0 C      429, 454 mV      168, 175 mV
==================================================  ==========  ===============  ===============

With the last row's circuit the read bench gave, over every corner at 1.55 and 1.95 V
and ss, sf, fs, ff and tt at 0 and 70 C, a bitline differential of 249 to 455 mV, a
latch input of at least 167.5 mV, access of at most 3.89 ns (ss, 1.55 V, 0 C) and
the tail 84 to 171 ps after sae.

Note that the read bench's stored data is not the worst background. With the words of
columns 2 and 3 swapped (each timed read still after a write of the opposite word) the
read at sf, 1.55 V, 0 C gave a latch input lower than the bench's by the figure in
"Records outside CI", section "Read with the other background" (145.1 mV at sf, 1.55 V, 0 C).
