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

The devices stand in rows, one block or a group of like blocks to a row. A row
is made of segments, an NMOS segment in the substrate and a PMOS segment in an
n-well of its own, each with a tap strip along its lower edge. Every device has
vertical poly, so its source, gate and drain are three columns 0.56 um apart. A
gate longer than 0.84 um widens its columns so that its contacts stay clear of
the channel. Devices that share a diffusion net are drawn as one strip.

Every column is brought up in metal1 to a horizontal metal2 track in the channel
above its row, one track for each net of the row. Nets whose spans leave a gap
share a track. A net used in more than one row continues on its track to a
vertical metal3 spine right of the rows, one spine for each such net.

From the top, the rows are:

.. list-table::
   :header-rows: 1

   * - Row
     - NMOS segment
     - PMOS segment and its n-well
   * - bitline
     - column mux NMOS
     - four precharges and the mux PMOS, vdd_precharge
   * - write
     - write driver
     - write driver, vdd_write
   * - sense latch
     - read gate, latch pair, tail, latch-node buffers, sae delay
     - data-line and latch-node precharge, isolation and its gate, latch PMOS, buffers,
       sae delay, vdd_sense
   * - sense output
     - set and reset gates, output latch, q driver
     - the same gates, vdd_sense
   * - replica cells, four rows
     - four cells each, the seven driven cells first
     - the same cells, vdda
   * - replica path
     - mux copy, idle write driver
     - precharge, mux copy, idle write driver, vdd_replica
   * - replica sense
     - sense-amplifier input copy, trip inverter
     - the same, vdd_replica

Both latch nodes stay inside the sense latch row, so that only a short track
loads each of them.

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
picture above with ``make picture``. A device size is one line of the tables at
the top of ``layout/aurt_slice.py``. The configuration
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

The slice is 57.38 um wide and 91.30 um tall (5239 um2) and holds 245 devices and
4 dummies. The kit's KLayout deck and Magic's full rules find no violation, and
LVS matches 234 devices (after parallel devices are merged and the dummies
dropped) and 30 ports. On the extracted slice, the slice bench gives a latch
input of 191 mV at fs, 1.55 V, 70 C, where the configuration asks for 150 mV.

Extraction gives far more wire on the long nets than the schematics estimated:

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate
     - Extracted wire, to all nets
   * - dl, dlb of bit 0
     - 4 fF
     - 26.7 fF, 21.6 fF
   * - rbl, rblb
     - 8 fF
     - 33.3 fF, 25.4 fF
   * - rdl, rdlb
     - 4 fF
     - 21.6 fF, 21.5 fF
   * - sa, sab of bit 0
     - none
     - 22.1 fF, 20.1 fF

Each of these nets spans several rows and runs along each of them on its
track. The replica bitline in particular is not drawn as an array column, so
the replica carries more wire than an accessed bitline. Note that the latch
nodes are sensitive to what runs beside them. A placement that put the sa track
beside sae lost 65 mV of latch input, although both latch nodes carried the
same total wire.

Wire loads
----------

The slice's schematic carries no wire capacitors, because extraction supplies
them. Bit 0 is an instance of aurt_bit_drawn, which has the instances of
aurt_bit without its two data-line capacitors, and the replica column has lost
its four. Bits 1 to 3 of the macro keep the data-line capacitors of aurt_bit.
Until the macro's configuration simulates the extracted slice, the macro
benches see bit 0 and the replica column without any wire load.
