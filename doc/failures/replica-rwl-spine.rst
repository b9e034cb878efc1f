Replica wordline spine heavier than a wordline
==============================================

What was seen
-------------

The first replica column drove rows 3 to 15 (odd) and ran its rwl spine in metal3
the whole column long, 630 nm from the vdda spine. Extraction of the column
(``signoff extract`` on a scratch configuration that lists aurt_replica_cells)
gave 15.8 fF of wire on rwl, 6.2 fF of it to vdda. The seven cells' own
wordlines hold only about 5.0 fF of that, and a whole array wordline holds 13.2 fF,
so the decoder's dummy row could no longer make rwl rise like a wordline.

Cause
-----

The spine ran past every cell to reach the far rows, beside the vdda spine over
its whole length.

Fix
---

The driven cells are the rows nearest the periphery (rows 0 to 6), so the rwl
spine stops at row 6, and it stands 870 nm from the vdda spine. Extraction then
gave 7.8 fF on rwl. The bitline wire between the driven rows and the far row is
under 50 um of metal1, so the choice of rows does not move the replica's timing.
