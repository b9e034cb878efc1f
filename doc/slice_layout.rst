Column slice layout
===================

The column slice, aurt_slice, holds the periphery of bit 0 (four bitline
precharges, the column mux, the sense amplifier and the write driver) and the
replica column. It is drawn by one KLayout script from the kit's layers, with no
PCell, generator library or router.

.. image:: aurt_slice.png
   :width: 400

Floorplan
---------

The devices stand in bands, one block or part of a block to a band. A band has
two halves that face each other across a channel: a lower half whose devices
have their gates toward the channel above them, and an upper half drawn upside
down. Each half is one or more segments, an NMOS segment in the substrate or a
PMOS segment in an n-well of its own, with a tap strip along its outer edge.
Every device has vertical poly, so its source, gate and drain are three columns
0.56 um apart. Devices that share a diffusion net are drawn as one strip, and
both halves of a band are centred on one axis.

A terminal on its segment's bulk net (a source on vss or on the supply, a dummy
gate) is tied to the tap in li and takes no track. Every other column is
brought up in metal1 to a horizontal metal2 track. Most nets have a track in the
band's channel, where a column that faces a column of the other half must end
on a lower track than that one. A band may also give the nets that only one of
its halves uses tracks beyond that half's tap, so that the channel holds only
the nets that need it. Metal1 covers the whole of a diffusion wider than 1 um;
on a narrower one it covers only the contacts nearest the channel. A net used in
more than one band continues on its track to a vertical metal3 spine, one spine
for each such net, and the spines of a mirrored pair of nets stand at mirrored
places.

From the top, the bands are:

.. list-table::
   :header-rows: 1

   * - Band
     - Lower half
     - Upper half
   * - precharge
     - the four bitline pull-ups of each side, true bitlines left, vdd_precharge
     - the four equalizers, vdd_precharge
   * - write
     - write driver NMOS
     - write driver PMOS, vdd_write
   * - mux
     - column mux NMOS and the write pull-downs, dl left and dlb right
     - column mux PMOS, vdd_precharge; data-line precharge, vdd_sense
   * - isolation
     - rd inverter and transmission gate NMOS
     - rd inverter, transmission gate PMOS and the isolation hold-off, vdd_sense
   * - latch
     - latch-node buffers, the tail's two fingers, latch pair and dummies
     - isolation, buffers, latch PMOS, latch-node precharge, vdd_sense
   * - delay
     - the two sae delay stages
     - the same, vdd_sense
   * - output
     - set and reset gates, output latch, q driver
     - the same gates, vdd_sense
   * - replica cells, four bands
     - two cell pairs, their bitline contacts in the middle; the last band
       holds the trip inverter between them
     - the same cells, vdda; the trip inverter, vdd_replica
   * - replica mux
     - mux copy and the idle write pull-downs
     - mux copy, precharge and data-line precharge, vdd_replica
   * - replica latch
     - the latch band's NMOS with the replica's nets
     - the latch band's PMOS, vdd_replica
   * - replica write
     - idle write driver NMOS
     - idle write driver PMOS, vdd_replica

Latch core
----------

The latch band holds every device on sa or sab and nothing else, so that both
latch nodes stay in one band without a spine. It is a mirror image about its
middle, with the devices of sa on the left and those of sab on the right. Its
channel holds only the two latch nodes, a vss shield below sa and another above
sab, and the buffer outputs ra and rab. The tail and saed run beyond the lower
tap, and iso, the data lines, pre_n and vdd_sense beyond the upper tap. No other
net's spine crosses the latch band between the latch-node columns, and the sae
and iso drives sit in bands of their own, below and above it.

Note that the two latch nodes must keep a shield of one net on both sides. A
track of any other net beside only one of them couples to that node alone, and
a coupling from sae that reaches one latch node only offsets the latch
(``doc/failures/slice-latch-node-coupling.rst``).

Matching
--------

The latch pair of the sense amplifier and of its replica copy is drawn as one
strip of four fingers in the order A B B A, so that both devices have one
centroid. The strip's outer ends are the drains of A and its middle the drain
of B, with the shared tail between. A dummy device of the pair's size stands at
each end on a diffusion of its own, with its gate, source and drain on vss.
Note that LVS drops a dummy only when all three terminals are on one net, so the
dummies can't share the pair's end diffusion, which is a latch node.

The column mux shares its data-line diffusion between columns 0 and 1 and
between columns 2 and 3, as its schematic's junction areas assume. The replica
cells stand in pairs that share their bitline contacts, as two mirrored cells
of a column do.

Building and checking
---------------------

You write the GDS with ``make layout`` (``build/gds/aurt_slice.gds``) and the
picture above with ``make picture``. A strip is one line of the tables at the
top of ``layout/aurt_slice.py``, written in the order in which it is drawn, and
``bit_bands`` and ``replica_bands`` place the strips in bands and give each
band's track plan. The configuration
``signoff/aurt_slice.toml`` judges the drawn slice:

.. code-block:: sh

   signoff extract signoff/aurt_slice.toml aurt_slice
   signoff run signoff/aurt_slice.toml --only drc,lvs,pex

The first takes seconds and is the quick loop for LVS. It writes the extracted
netlist to ``build/extracted/aurt_slice.spice``.

Ports
-----

Every port is labelled on its metal2 track in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - din, wr
     - write data and write enable
   * - rd, sae, pre_n
     - read enable, sense enable and precharge, active low
   * - cs0 to cs3, csb0 to csb3
     - column selects and their complements
   * - bl0 to bl3, blb0 to blb3
     - bitlines of the four columns
   * - q
     - read data
   * - rwl, trip
     - replica wordline and the replica's trip output
   * - vdd_precharge
     - the four precharges and the mux n-well
   * - vdd_sense, vdd_write
     - the sense amplifier and the write driver
   * - vdd_replica
     - every periphery device of the replica column
   * - vdda
     - the replica cells
   * - vss
     - ground and substrate

Results
-------

The slice is 27.86 um wide and 132.59 um tall (3694 um2) and holds 245 devices
and 4 dummies. The kit's KLayout deck and Magic's full rules find no violation,
and LVS matches 234 devices (after parallel devices are merged and the dummies
dropped) and 30 ports.

The table gives the extracted wire on each net, the sum of every capacitor on
it to all other nets (``signoff extract signoff/aurt_slice.toml aurt_slice``).
The first column is the slice drawn in rows, before the band layout.

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate
     - Drawn in rows
     - Drawn in bands
   * - sa, sab of bit 0
     - none
     - 22.1 fF, 20.1 fF
     - 7.6 fF, 7.2 fF
   * - dl, dlb of bit 0
     - 4 fF
     - 26.7 fF, 21.6 fF
     - 11.4 fF, 10.4 fF
   * - saed, saedn, iso
     - none
     - 16.0, 16.1, 16.9 fF
     - 5.0, 1.8, 6.8 fF
   * - ra, rab, rdn
     - none
     - 15.4, 16.0, 14.2 fF
     - 6.6, 5.1, 1.9 fF
   * - sae
     - none
     - 24.1 fF
     - 10.8 fF
   * - rbl, rblb
     - 8 fF
     - 33.3 fF, 25.4 fF
     - 16.2 fF, 18.8 fF
   * - rdl, rdlb
     - 4 fF
     - 21.6 fF, 21.5 fF
     - 9.2 fF, 8.2 fF
   * - rsa, rsab
     - none
     - 14.8 fF, 15.6 fF
     - 7.1 fF, 6.7 fF
   * - bl0 to bl3, blb0 to blb3
     - none
     - 10.6 to 11.9 fF
     - 7.0 to 8.8 fF

In the band layout sa and sab each have 0.01 and 0.06 fF to sae, 0.04 and 0.03
fF to saed, and 2.2 fF to each other. Their couplings to every other net agree
within 0.42 fF; the largest differences are to ra and rab (0.42 fF to the
node's own buffer output, none to the other) and to vss (3.2 against 2.8 fF,
since sa has the pair's two outer drains).

The slice bench on the extracted slice at fs, 1.55 V, 70 C (``signoff sim signoff/aurt_slice.toml
slice --corner fs``) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn in rows
     - Drawn in bands
   * - latch input at sae, latch_mv
     - 198 mV
     - 177 mV
   * - bitline differential at sae
     - 259 mV
     - 206 mV
   * - sae after the wordline
     - 801 ps
     - 618 ps
   * - margin_mv
     - 184 mV
     - 167 mV

The latch now holds 86% of the bitline differential at sae, against 76%. The
differential itself is smaller because the lighter replica bitline trips about
180 ps sooner, and the configuration's 150 mV still holds. Note that the replica
bitline has lost half its wire while an accessed bitline has lost a third, so
the replica's cell count and the bench's lead are set for the old loads.

Wire loads
----------

The slice's schematic carries no wire capacitors, because extraction supplies
them. Bit 0 is an instance of aurt_bit_drawn, which has the instances of
aurt_bit without its two data-line capacitors, and the replica column has lost
its four. Bits 1 to 3 of the macro keep the data-line capacitors of aurt_bit.
The macro and the slice bench place the same estimates on the slice's data
lines and replica nodes from the level above (the cslice capacitors), so bit 0
and the replica column carry the estimated wire loads of the other bits.
