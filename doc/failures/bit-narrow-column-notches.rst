Notches between cut pads on narrow columns
==========================================

What was seen
-------------

When the bit periphery's metal1 columns were first drawn 0.14 um wide between
their cuts (a working copy of commit cc84b86, before the fix that commit 9116137
holds), ``signoff run`` on a scratch configuration listing aurt_bit with ``--only
drc,lvs`` failed KLayout's m1.2 in 12 places and Magic's met1.2 in 38. The layout
script's own spacing check had passed. The places were select risers in the
column tile and columns in the data and output bands.

Cause
-----

A 0.14 um column joins 0.26 um pads at its mcons and via1s. Where two pads of one
net stand less than 0.14 um apart along the column, the narrow piece between them
leaves a notch under the spacing rule. The script's check compares different nets
only, so it never saw a gap inside one net.

Fix
---

Before the spacing check, every net's metal1 and metal2 are closed by half the
layer's spacing (grown and shrunk again), and the filled gaps are drawn. A gap
that narrow can only lie between shapes of one net, because the check refuses a
foreign net that close. aurt_bit then passed DRC and LVS, and so did two abutted
bits and the bit under a mirrored row of cells.
