Column mux over its data-line budget
====================================

What was seen
-------------

With every device given a full contacted diffusion, aurt_colmux put 3.7 fF on
the data line at tt and 3.9 fF at ss (small-signal capacitance at vdd - 0.2 V
with column 0 selected, schematic), against a budget of 3 fF.

Cause
-----

The four transmission gates hang eight junctions on each data line.

Fix
---

Columns 0 and 1, and columns 2 and 3, share their data-line diffusion, so each
device has half a contacted diffusion on that side. The load is now 2.7 fF at tt
and 2.8 fF at ss. The drawn slice must keep this sharing.

Runs
----

The capacitances were taken on the schematic while the first landing (2baea4d) was
designed. The commit and command of those runs are not recorded.
