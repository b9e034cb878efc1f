Replica cells' vss reached only through the substrate
=====================================================

What was seen
-------------

The first LVS run of the assembled replica (``signoff run`` on a scratch
configuration of kind analog listing aurt_replica, ``--only drc,lvs,pex``) matched
in netgen but failed signoff's own connection check: "the device at (8.75, 28.37)
reaches the rest of its net only through the well or substrate". The device is
the pull-down of the replica cell in row 0, whose source is on vss.

Cause
-----

The periphery's vss spine ran only between its own landings, so it stopped at the
column tile's highest tied-off select row, 2.5 um below the top edge. The column's
vss spine started 0.165 um below the column's bottom edge. The 2.2 um between them
left every cell's vss rail joined to the periphery's vss through the p-substrate
alone.

Fix
---

``draw_periphery`` takes a list of spines that run on to the top edge
(``spine_tops``), and the replica's vss spine at 0.33 um is one of them, so it
overlaps the column's spine. The next run of the same configuration passed DRC and
LVS, and the fix went in with commit 243f0b7.
