Gate contacts too close to p-diffusion and to the next bit
=========================================================

What was seen
-------------

The first DRC run of the redrawn bit periphery (``signoff run`` on a scratch
configuration listing aurt_bit, ``--only drc,lvs,pex``) failed Magic's rule
licon.9 + psdm.5a ("poly contact spacing to P-diffusion < 0.235um") at the pre_n
contacts between columns, at the select contacts under the mux PMOS, and at the
select contacts of the mux NMOS over the data band's p-tap. Two abutted bits then
failed KLayout's npc.2 (npc spacing 0.27 um) at the shared edge, where the
single bit had passed.

Cause
-----

The layout script's own check covers the routing layers only, and both rules
involve poly contacts. A poly contact needs 0.235 um to p-diffusion, p-taps
included, against 0.19 um to n-diffusion. The pre_n contacts stood 0.215 um from
the pull-ups on each side, a select contact 0.209 um from the corner of the blb
PMOS, and the mux NMOS select contacts 0.19 um from the p-tap. The latch band's
npc stopped 5 nm inside the bit's edges, so the npc of two bits stood 10 nm apart.

Fix
---

The pull-ups stand under their bitlines, which leaves 0.64 um between columns for
the pre_n contact. The blb PMOS is 65 nm narrower on its strap side, the data band
sits 50 nm lower, and a band's npc runs to the cell's edge wherever it would
otherwise stop closer than 0.27 um to it. The bit, two abutted bits and the bit
under a mirrored row of cells then passed DRC.
