Pull-up sources of the bit cell left off vdda
=============================================

What was seen
-------------

The first drawing of the bit cell passed its spacing check but failed LVS
(``signoff extract`` on a scratch configuration of kind analog that lists
aurt_bitcell): the layout had 8 nets against 7, and the shared source of the two
pull-ups was a net of its own, away from vdda.

Cause
-----

The pull-up sources had no contact. Their p-diffusion butted an n-tap below it,
and only the tap was contacted, so that the li track of qb could run over the
p-diffusion unbroken. Magic joins p-diffusion and n-tap only through contacts on
each, so the butted junction left the sources floating.

Fix
---

The source diffusion continues as a narrow p-diffusion spine to the row edge and
joins the mirrored row's spine there, and one contact on that edge serves both
rows, below the qb track. The n-tap moved to the column corner (x = 0 on the
row edge), where four cells share it. The cell kept its 2.6 by 3.13 um size, and
DRC and LVS then passed for the cell and its 2x2 tile.
