Mux NMOS rows out of reach of a p-tap
=====================================

What was seen
-------------

After the write band was turned over, with its NMOS half at the bottom, two
abutted bits failed Magic's latch-up rule LU.2 ("N-diff distance to P-tap must be
< 15.0um") at twelve places on the mux NMOS rows, about y = 41.7 um
(``signoff run`` on a scratch configuration listing ``aurt_bit_pair`` with
``--only drc``). The single bit had passed the same run.

Cause
-----

The mux NMOS rows had no tap of their own and relied on the write band's p-tap,
which had been just below them. Turning the write band moved that tap to the far
side of the write band.

Fix
---

The mux NMOS band has its own p-tap and metal1 vss rail below the blb rows, with
0.6 um between the rows' far-side li joins and the tap. Both the single bit and the
abutted pair then passed DRC.
