Bit periphery layout
====================

aurt_bit is the periphery of one bit: the precharge of four bitline pairs, the
column mux, the write driver and the sense amplifier. It is drawn exactly four
array columns wide (10.4 um at the 2.6 um column pitch), so that four bits stand
side by side under the 16 columns of the array, and its eight bitline pins sit on
its top edge where the bit cell's bitlines land. Neighbouring bits abut left to
right, and every control line and supply runs from edge to edge to meet the next
bit's. The cell is 42.61 um tall (443.1 um2) and holds 131 devices as drawn,
counting each finger and the two latch dummies.

The sensitive nets are kept short by the order of the blocks. The mux hangs from
the top edge, the data lines drop straight into a band that holds everything on
them, the latch band under it holds only devices on the latch nodes, and the
logic that drives the sense amplifier and the write driver is placed below,
where its nets are not sensitive.

``layout/aurt_bit.py`` draws it from tables, with the strips, contacts, taps,
wells and rules of ``layout/periphery.py``. There is no router and no search:
every box of the column tile, every strip's place, every channel's rows and every
spine's x is written in the tables, and one spacing check over all routing layers
refuses a table that would put two nets too close.

.. image:: aurt_bit.png
   :width: 300

Floorplan
---------

From the top edge down:

.. list-table::
   :header-rows: 1

   * - Block
     - Holds
     - Channel rows, bottom first
   * - column tile (mux in the picture), four columns
     - vdd_precharge tap, bitline pull-ups and equalizer, mux PMOS, mux NMOS
     - metal2 over the devices: vdd_precharge, pre_n, csb0, dl, csb1, dlb, csb2,
       csb3, cs0 to cs3
   * - data band
     - write pull-downs (NMOS) over the channel; isolation PMOS, data-line
       precharge and equalizer under it, on vdd_sense
     - pre_n, iso, vss, dl dlb, vss, gl glb
   * - latch band
     - buffer PMOS, latch PMOS, latch-node precharge and equalizer over the
       channel; tail halves, buffer NMOS and the latch pair under it
     - saed, ra rab, sab, vss, sa, pre_n
   * - drive
     - rd inverter, isolation gate, tail delay
     - saed, iso, sae, rd, rdn saedn
   * - write
     - write driver logic (wrn, dinn, gl and glb gates), vdd_write
     - gl glb, wrn, dinn, din, wr
   * - output
     - set and reset NAND, SR latch and q driver
     - q, ra rab, qbi, qi, resetn setn, sae

The data band's PMOS and the latch band's PMOS share one n-well and the latch
band's vdd_sense tap, which stands between them.

Column tile
-----------

Each column's precharge and mux is one tile, drawn from the box table ``TILE``
and the contact table ``TILE_CONTACTS`` at depths below the top edge. The mux
devices have horizontal gates shared by the bl and blb devices of a column, the
bl device under bl and the blb device under blb, so that each bitline's metal1
comes down straight over its own contacts. The 3 um PMOS is four 0.75 um fingers
and the 0.84 um NMOS two 0.42 um fingers, with the data line on the inner
diffusions. A poly strap at the column's right end joins its gates, and a
contact under the strap climbs in metal1 to the column's own select row, so the
four columns reach four different rows without a jog in metal2. The pull-ups
stand under their bitlines on a pre_n gate that runs from edge to edge, and the
equalizer between them is jogged to both bitlines in metal1.

The bitlines end at the mux NMOS, 6.1 um below the top edge. The dl and dlb rows
run over the mux PMOS, each joined to its column's risers; columns 1 and 2 carry
dl and dlb on down into the data band.

The top edge abuts the array's bottom row, which is drawn mirrored so that its
bitline contacts and access diffusion (0.125 um past the cell edge) face the
periphery. The tile's n-well (vdd_precharge) starts 0.5 um below the edge, to keep
the n-well rule's distance to that diffusion, and its nsdm runs up to the edge to
merge with the cells'.

Data band
---------

dl and dlb arrive from the mux on metal1 at 3.64 and 6.76 um and land on one row,
dl on the left half and dlb on the right, with a vss row on each side. The
isolation PMOS stand right under their data line's column, as two 1.5 um fingers
with the latch node in the middle. The data-line precharge trio is centred, and
the write pull-downs are one strip over the channel, with gl and glb on the top
row. pre_n and iso run on the two bottom rows, away from the data lines and under
both alike. Each isolation device's latch-node contact is brought past its far
side and down on metal1 into the latch band.

Latch core
----------

.. image:: aurt_bit_latch.png
   :width: 600

The latch pair is one diffusion of 0.75 um fingers, drawn as D A A B B B B A A D,
where A is a finger of xnab (drain sab), B one of xna (drain sa) and D a dummy
whose gate and outer diffusion are on vss. Both latch nodes own two inner drains
and the same end effect, and both sides have one centroid. The B gates meet in a
poly bar nearest the diffusion with one contact at the centre, the A gates in a
second bar beyond it with two contacts. The tail halves (T in the picture) are
two 1 um fingers at each end, and each shares its vss diffusion with a buffer NMOS
whose gate stands next to the pair.

Every PMOS on the latch nodes stands over the pair: the buffer PMOS aligned with
their NMOS, so that gate and output each run in one straight column, the cross
pair, and the precharge and equalizer trio in the middle. The channel has a vss
row between sa and sab. The rows are ordered so that a column from one half never
passes a column of another net from the other half closer than the metal1 pitch:
sab's row is the lower one, and every column of sab from the PMOS side stands at
least 0.4 um from the pair's sa and vss columns.

Ports
-----

Every port is labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Where
   * - bl0 to bl3, blb0 to blb3
     - metal1 on the top edge, at 2.6 c + 0.59 and 2.6 c + 2.01 um
   * - pre_n, cs0 to cs3, csb0 to csb3, wr, rd, sae
     - metal2 rows from edge to edge, labelled at x = 0.3 um
   * - din, q
     - metal4 on the bottom edge, din at x = 3.2 um and q at x = 4.8 um
   * - vdd_precharge
     - metal2 rail over the column tile's n-tap
   * - vdd_write, vdd_sense, vss
     - metal1 rails over the write and drive bands' taps

Extracted capacitance
---------------------

The figures below are the extracted wire capacitance of commit 5a4ce36,
capacitance only, as ``signoff extract`` gives it for a configuration of kind
analog that lists aurt_bit alone (layout ``build/gds/aurt_bit.gds``, the
schematics of aurt_bit and its four blocks, ``parasitics = "c"``). A net's figure
is the sum of every capacitor on it, to all other nets; junctions are not
included, since they are device parameters. Totals and couplings are printed by
``scripts/net_caps.py build/extracted/aurt_bit.spice --nets ... --pairs a:b``.

.. list-table::
   :header-rows: 1

   * - Net
     - Aim
     - Extracted
     - Met
   * - sa, sab
     - at most 3 fF each
     - 6.91 fF, 6.43 fF
     - no
   * - sa against sab
     - within 0.1 fF
     - 0.47 fF apart
     - no
   * - sa to sab
     - under 0.5 fF
     - 1.78 fF
     - no
   * - dl, dlb
     - 3 to 5 fF
     - 10.30 fF, 10.24 fF
     - no
   * - dl against dlb
     - within 0.2 fF
     - 0.06 fF apart
     - yes
   * - bl0 to bl3
     - at most 2 fF
     - 1.88, 2.10, 2.08, 2.04 fF
     - bl0 only
   * - blb0 to blb3
     - at most 2 fF
     - 2.12, 2.10, 2.06, 1.89 fF
     - blb3 only

The couplings that decide the read, in fF:

.. list-table::
   :header-rows: 1

   * - From
     - dl
     - dlb
     - sa
     - sab
   * - sae
     - 0
     - 0
     - 0
     - 0
   * - pre_n
     - 0.28
     - 0.27
     - 0.42
     - 0.18
   * - iso
     - 0.31
     - 0.31
     - 0.17
     - 0.14
   * - saed
     -
     -
     - 0.28
     - 0.57
   * - gl, glb (own side)
     - 0.22
     - 0.22
     - 0.12
     - 0.11
   * - vss
     - 1.64
     - 1.64
     - 2.29
     - 1.89

The drawings tried so far, all from ``signoff extract`` on the same
configuration:

.. list-table::
   :header-rows: 1

   * - Commit
     - Drawing
     - sa, sab
     - sa to sab
     - dl, dlb
     - Bitlines
   * - 474fa81
     - bands spread over 54.75 um, a 39 um data-line spine
     - 8.19, 9.14
     - 2.10
     - 14.65, 14.84
     - 2.56 to 3.74
   * - 4051686
     - this floorplan, 42.61 um
     - 6.91, 6.43
     - 1.78
     - 10.23, 10.18
     - 1.91 to 2.19
   * - 5a4ce36
     - data-line risers further from the bitlines, select contacts between columns
     - 6.91, 6.43
     - 1.78
     - 10.30, 10.24
     - 1.88 to 2.12

What stays missed
-----------------

The latch nodes are still more than twice their aim. Each carries about 18 um of
metal1, 8 um of li and 6 um of metal2. The channel keeps six rows, because the
common-centroid pair spreads each node over 3.5 to 4 um and the PMOS over it
needs its own columns. The isolation devices stand in the data band, so each
node also comes about 3 um down through the latch band's tap. Most of the sa to
sab coupling is 8 um of metal1 where a column of one node passes a column of the
other 0.4 to 0.5 um away across the channel. sa is heavier than sab because sa has
five columns from the NMOS side against four, and pre_n's row lies beside sa
only. Meeting 3 fF needs a latch band that holds the isolation devices in its own
PMOS row with the latch-node contacts aligned over the pair, so that each node
becomes a few straight columns and one short row; that is not drawn yet.

The data lines are twice their aim because of the mux itself. In each column the
data line joins two PMOS rows and the NMOS row with a 2.9 um riser beside the
bitline and beside the other data line's riser, so dl carries 1.68 fF to dlb,
0.60 to 0.69 fF to each bitline, and about 1 fF to each of the two select rows
beside its row. The dl and dlb figures match.

Six of the eight bitlines exceed 2 fF by up to 0.12 fF. Of a bitline's 2.1 fF,
0.60 to 0.69 fF is coupling to its data line's riser 0.2 um away, and 0.24 to
0.32 fF to the vdd_precharge tap and rail it crosses. Columns 0 to 2 of blb also
pass their select riser.

Building and checking
---------------------

You write the GDS with ``make layout`` (``build/gds/aurt_bit.gds``, and
``build/gds/aurt_bit_pair.gds`` with two bits abutted) and the pictures with ``make
picture``. The script runs its spacing check every time and stops on the first
table that breaks it.

To check the drawing, list aurt_bit in a scratch configuration of kind analog under
``build/`` and run:

.. code-block:: sh

   signoff extract CONFIG aurt_bit
   signoff run CONFIG --only drc,lvs,pex

The first takes seconds and is the quick loop for LVS. For the joint, list the cell
``aurt_bit_pair`` of ``build/gds/aurt_bit_pair.gds`` the same way and run
``--only drc``. At commit 5a4ce36 aurt_bit has zero DRC errors in the kit's KLayout
deck and Magic's full rules and matches its schematic, two abutted bits have zero
DRC errors, and aurt_bit under one mirrored row of four bit cells (the cell of
``layout/aurt_bitcell.py``, placed with its bitline contacts on aurt_bit's top
edge) has zero DRC errors. LVS of that last joint was not run to a match: the
cells' vss rail meets the periphery's vss only through the substrate there, and
the strap that joins them belongs to the level above.

Drawing the replica's periphery
-------------------------------

Every table takes a net map: ``BIT`` maps each of aurt_bit's nets to itself, and
the band functions look up every net through it. The replica's periphery (one
precharge column, the four-gate mux copy whose three off gates face precharged
stubs, the data lines, the idle write driver, the sense-input copy in its read
state and the trip inverter, as netlist/aurt_replica.sp has them) is meant to be
drawn from the same band functions with a map that ties the off selects and the
stubs to their supplies, and with one column's strips kept. That map and the trip
inverter's strip are not written yet.

Not done yet
------------

The slice top, aurt_slice, and the replica's periphery are not redrawn. The old
slice drawing, ``layout/aurt_slice.py``, no longer matches the schematic, because
aurt_sense now holds the pair's four fingers a side and its two dummies, which that
drawing lacks. No bench has been run on the redrawn bit's extraction.
