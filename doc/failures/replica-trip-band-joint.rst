Trip band too close to bit 0's drive band
=========================================

What was seen
-------------

The first DRC run of the slice top (``signoff run`` on a scratch configuration
of kind analog listing aurt_slice, ``--only drc,lvs,pex``) matched in LVS but
failed KLayout's nsdm.1 (0.38 um) at (0, 16.18) and m1.2 (0.14 um) at
(0.06, 15.95), and Magic's met1.2 at eight places along x = 0.13 um. The replica
alone had passed.

Cause
-----

The band engine draws a band's tap rails and implants from edge to edge, and its
taps to within 0.2 um of the edges.
The replica's trip band has no counterpart in a bit, so at the joint its vss tap
rail and its p-tap implant met bit 0's drive band, whose n-implant and first
metal1 columns start within 0.4 um of the edge.

Fix
---

A band can start its wells, implants, taps and edge-to-edge tracks at a given x
(``left``). The trip band starts 1.4 um in from the joint, far enough that its
n-well also keeps the 1.27 um well spacing from bit 0's, and a second vss spine at
9.4 um reaches its tap. The slice top then passed DRC and LVS, at commit da964f3.
