Sense enable coupled into one latch node of the drawn slice
============================================================

What was seen
-------------

On the first extracted slice that matched the merged schematics, the slice bench
gave a latch input of 126 mV at fs, 1.55 V, 70 C, against at least 150 mV
(``signoff sim signoff/aurt_slice.toml slice --corner fs --at vdd=1.55``). DRC
and LVS were clean, and the total wire on each latch node was 21 fF, as on the
other.

Cause
-----

The sense latch row placed the latch-node devices apart, so that the track of sa
ran beside the track of sae for most of the row. Extraction gave 4.9 fF from sa
to sae and 0.5 fF from sab to sae. The rising sae then lifted sa alone just as
the latch was enabled. The two latch-node tracks also ran side by side, with
7.1 fF between them.

Fix
---

The latch-node devices (latch pair, latch PMOS, latch-node precharge, buffers and
isolation) stand on either side of the gap between the row's NMOS and PMOS
segments. Each latch node now has 0.5 fF to sae and 3.9 fF to the other, and the
slice bench gives 191 mV at the same corner. Coupling to the buffer outputs is
still uneven (sa has 3.6 fF to ra and 0.9 fF to rab), so the two latch-node
routes should be drawn as mirror images when the slice is next reworked.

Later
-----

The band layout of the document "Column slice layout" draws the latch core as a mirror
image, with the latch nodes alone in its channel between two vss shields. Each
latch node has under 0.1 fF to sae, and their couplings to every other net agree
within 0.42 fF. The planted fault ``tests/faults/sense_row_latch_nodes_apart.patch``
now brings the tail delay between the latch-node devices and runs sa between two
tracks of sae, which gives 3.4 fF from sae into sa and 145 mV at the same corner.
That fault went with the routed slice drawing when the slice top was redrawn from
its leaves. The layout fault planted since is described in the document "Bit
periphery layout", section "Slice read".

Runs
----

The 126 mV and the couplings before the fix come from ``signoff sim
signoff/aurt_slice.toml slice --corner fs --at vdd=1.55`` and the slice's extraction
on the layout of 4498d00. The figures after the fix (191 mV) come from the same
command on the layout of 67a5edc, recorded with 5804dbc. The band layout's couplings
and the 145 mV of the fault planted in aa45943 were recorded with 1de0ef3, from the
slice's extraction and the same slice bench; the command of the fault run is not
recorded.
