Bit periphery layout
====================

aurt_bit is the periphery of one bit: the precharge of four bitline pairs, the
column mux, the write driver and the sense amplifier. It is drawn exactly four
array columns wide (10.4 um at the 2.6 um column pitch), so that four bits stand
side by side under the 16 columns of the array, and its eight bitline pins sit on
its top edge where the bit cell's bitlines land. Neighbouring bits abut left to
right, and every control line and supply runs from edge to edge to meet the next
bit's. The cell is 45.93 um tall (477.7 um2) and holds 147 devices as drawn,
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
refuses a table that would put two nets too close. Metal1 columns and metal2 tracks
are 0.14 um wide between their cuts and 0.26 um at them. Before the check, gaps
under the spacing rule between shapes of one net are filled, because a narrow
column between two close pads of its net would otherwise leave a notch.
A band's implants, wells and tap rails run to the cell's edges, but its taps stop
0.2 um short of them: an n-tap stays inside the well, and a p-tap keeps more
than the kit's 0.125 um of psdm beyond its ends at the edge of an array, and
0.4 um from the abutted cell's tap.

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
     - metal2 over the devices: vdd_precharge, pre_n, csb0, csb1, csb2, vss, dl,
       dlb, vss, csb3, cs0 to cs3
   * - data band
     - write pull-downs (NMOS) over the channel; isolation PMOS, data-line
       precharge and equalizer under it, on vdd_sense
     - pre_n, iso, vss, dl dlb, vss, gl glb
   * - latch band
     - buffer PMOS, latch PMOS, latch-node precharge and equalizer over the
       channel; tail halves, buffer NMOS and the latch pair under it
     - saed, ra rab, sab, vss, sa, pre_n
   * - drive
     - rd inverter, isolation gate, tail delay (0.84/1.68 and 1.5/3.0 um)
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
bl device under bl and the blb device under blb. The 4.5 um PMOS is six 0.75 um
fingers and the 0.84 um NMOS two 0.42 um fingers, with the data line on the inner
diffusions. The pull-ups stand under their bitlines on a pre_n gate that runs
from edge to edge, and the equalizer between them is jogged to both bitlines in
metal1.

The mux is one drawing mirrored about an axis 1.18 um into the column, and every
shape of a select stands on that axis. A poly strap between the two PMOS
diffusions joins the PMOS gates, and its contact under the PMOS climbs in metal1
to the column's own csb row, so the four columns reach four different rows
without a jog in metal2. A strap between the NMOS diffusions joins the NMOS
gates, with each column's contact on or beside its own cs row. The selects change
after the precharge has let go of the bitlines and data lines, so a select that
coupled into one side of a pair more than the other would shift every read
(failure note "Mux couplings favoured one side of the accessed pair"). Below the
precharge, bl steps left to 0.35 um to leave the axis room, and blb stays at
2.01 um, its mirror image.

Each PMOS finger row has one licon, the bitline's at the outer end of the
diffusion and the data line's at the inner end, so that the bitline's and data
line's li rows do not run side by side, and the bitline's metal1 stops at the last
PMOS row, from where an li strap at the column's edge takes it on to the NMOS. An
unselected bitline falls about three times as far as the accessed one, so its
coupling into the data line on its side is kept small: 0.37 to 0.41 fF, where two
licons a row and the metal1 down to the NMOS gave 0.76 to 0.83 fF. At the kit's
585 ohm a p-diffusion contact, the single licons add about 170 ohm to each 4.5 um
PMOS, and the strap about 50 ohm to each NMOS, which the extraction does not carry
(same failure note).

The dl and dlb rows run side by side over the mux PMOS, each joined to its column's
data-line columns, 0.35 um either side of the axis, with a vss row above dl and one
below dlb, which the vss spines at 1.0 and 9.4 um reach in metal3. Every csb row but
csb3 lies above them, and csb3 beside its contacts below, so no select row runs
beside a data line (failure note "Column change coupled the select rows into the
data lines"). Each csb riser of columns 0 to 2 crosses both data-line rows. Columns
1 and 2 carry dl and dlb on down into the data band.

The top edge abuts the array's bottom row, which is drawn mirrored so that its
bitline contacts and access diffusion (0.125 um past the cell edge) face the
periphery. The tile's n-well (vdd_precharge) starts 0.5 um below the edge, to keep
the n-well rule's distance to that diffusion, and its nsdm runs up to the edge to
merge with the cells'.

Data band
---------

dl and dlb arrive from the mux on metal1 at 3.43 and 6.73 um and land on one row,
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

The latch pair is one diffusion of 1 um fingers, drawn as D A A B B B B A A D,
where A is a finger of xnab (drain sab), B one of xna (drain sa) and D a dummy
whose gate and outer diffusion are on vss. Both latch nodes own two inner drains
and the same end effect, and both sides have one centroid. The B gates meet in a
poly bar nearest the diffusion with one contact at the centre, the A gates in a
second bar beyond it with one contact at 4.04 um. One contact is enough for a bar
that carries gate current only, and a second one made sa 0.15 fF heavier. The tail halves (T in the picture) are
two 1 um fingers at each end, and each shares its vss diffusion with a buffer NMOS
whose gate stands next to the pair.

Every PMOS on the latch nodes stands over the pair: the buffer PMOS aligned with
their NMOS, so that gate and output each run in one straight column, the cross
pair, and the precharge and equalizer trio centred on the bit, its pre_n bar
contacted once. The channel has a vss
row between sa and sab, and a second vss row between sa and pre_n. pre_n rises at
the start of every read with the isolation open, and beside sa alone it started
each read with sa and dl above sab and dlb. The rows are ordered so that a column from one half never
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

The figures below are the extracted wire capacitance of the drawing with the mux
mirrored about its axis, capacitance only, as ``signoff extract`` gives it for a configuration of kind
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
     - 6.93 fF, 6.31 fF
     - no
   * - sa against sab
     - within 0.1 fF
     - 0.62 fF apart
     - no
   * - sa to sab
     - under 0.5 fF
     - 1.70 fF
     - no
   * - dl, dlb
     - 3 to 5 fF
     - 9.21 fF, 9.14 fF
     - no
   * - dl against dlb
     - within 0.2 fF
     - 0.07 fF apart
     - yes
   * - bl0 to bl3
     - at most 2 fF
     - 1.70, 1.86, 1.88, 1.85 fF
     - yes
   * - blb0 to blb3
     - at most 2 fF
     - 1.77, 1.78, 1.77, 1.62 fF
     - yes

The couplings that decide the read, in fF, on the same drawing:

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
     - 0.26
     - 0.25
     - 0.16
     - 0.11
   * - iso
     - 0.26
     - 0.26
     - 0.16
     - 0.15
   * - saed
     - 0
     - 0
     - 0.24
     - 0.50
   * - gl, glb (own side)
     - 0.18
     - 0.18
     - 0.10
     - 0.10
   * - csb0 to csb3
     - 0.19 to 0.47
     - 0.20 to 0.46
     - 0
     - 0
   * - cs0 to cs3
     - 0.05 to 0.18
     - 0.06 to 0.17
     - 0
     - 0
   * - each column's bitline of the same side
     - 0.38 to 0.41
     - 0.37 to 0.40
     - 0
     - 0
   * - each column's bitline of the other side
     - 0.00 to 0.04
     - 0.00 to 0.04
     - 0
     - 0
   * - vss
     - 2.52
     - 2.49
     - 2.77
     - 1.90

The csb risers climb between the two data-line columns, so each select couples
into dl and dlb alike, within 0.02 fF but for cs2 (0.04 fF, where only dlb goes on
down into the data band), and a change of column moves dl against dlb by at most
0.05 fF. A column's csb couples 0.09 to 0.15 fF into its bl and within 0.02 fF as
much into its blb, and at most 0.05 fF into the next column's bl. The same-side
bitline couplings are the mux's own, from its interleaved bitline and data-line
fingers, and they are not balanced: an unselected column's bitline that falls in a
read pulls its own side's data line (section "What stays missed").

The drawings tried so far, all from ``signoff extract`` on the same
configuration (figures in fF):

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
   * - cc84b86
     - tail-delay inverters widened, 44.11 um
     - 6.90, 6.43
     - 1.78
     - 10.30, 10.24
     - 1.88 to 2.12
   * - not kept
     - isolation devices in the latch band's PMOS row, mirror images beside the
       buffers, with an iso row in the latch channel and dl and dlb dropping
       straight onto their sources
     - 7.33, 7.01
     - 1.88
     - 10.43, 10.37
     - not taken
   * - 9116137
     - metal1 columns and metal2 tracks 0.14 um wide between cuts
     - 6.37, 5.83
     - 1.57
     - 9.07, 9.01
     - 1.80 to 2.03
   * - 294c561
     - one contact on the far gate bar and on the pre_n bar, trio centred
     - 6.18, 5.77
     - 1.54
     - 9.07, 9.01
     - 1.80 to 2.03
   * - 8af7302
     - mux PMOS six fingers (4.5 um), isolation PMOS 4 um, minimum latch-node
       buffers, 45.47 um
     - 6.22, 5.81
     - 1.54
     - 10.50, 10.41
     - 2.08 to 2.35
   * - 643a38e
     - latch pair four 1 um fingers a side (failure note "Offset above its limit with
       a fingered latch pair")
     - 6.39, 5.97
     - 1.58
     - 10.50, 10.41
     - 2.08 to 2.35
   * - bb399ca
     - dl and dlb side by side between vss rows, csb0 to csb2 above them
     - 6.39, 5.97
     - 1.58
     - 10.79, 10.61
     - 2.14 to 2.40
   * - this drawing
     - mux mirrored about its axis with the selects on it, bl stepped left and on
       to the NMOS in li, one licon a PMOS finger row, vss between sa and pre_n,
       45.93 um
     - 6.93, 6.31
     - 1.70
     - 9.21, 9.14
     - 1.62 to 1.88

What stays missed
-----------------

The latch nodes are still about twice their aim, and sa is 0.62 fF heavier than
sab. Each node carries about 19 um of metal1 columns, 5 um of metal2 row, 7 um of
li and its gate poly, and the columns cross a channel of six rows. sa to sab is
mostly those columns passing each other 0.4 to 0.5 um apart across the channel.
The pair's order sets the rest. sa owns the inner drains and the A gates' far bar
(3.17 to 7.23 um), sab the outer drains and the shorter near bar, so the two
nodes are each symmetric about the bit's centre but never mirror images of each
other. sa has more columns from the pair into the channel, and its row lies between two
vss rows, which accounts for most of its 0.87 fF more to vss.

Moving the isolation devices into the latch band's PMOS row, as mirror images
beside the buffers, made both nodes heavier (the attempt not kept above). Their
gates need an iso row in the latch channel, and a row of mirror-image PMOS over a
pair whose nodes are symmetric about the centre lengthens both node rows. Placing
every PMOS contact over the pair's drains instead (isolation for sa around a dl
contact at the centre, the latch PMOS split into 0.5 um fingers on the 0.58 um
contact grid) leaves no room in the row for the precharge and equalizer trio, and
puts dlb's two isolation sources 4.6 um apart against one central source for dl,
which would break the data lines' match. Reaching 3 fF needs a latch core that
does not run the nodes through full rows of the band channel: the gates contacted
on the drain columns, the cross-coupling joined over the pair, and the buffers and
the trio placed where the columns already are. That is not drawn.

The data lines are still nearly twice their aim because of the mux. In each column
the data line joins three PMOS rows and the NMOS row with a 3.8 um column beside its
bitline, and its contacts alternate with the bitline's down the fingers, so dl
carries 1.66 fF to dlb and 0.38 to 0.41 fF to the bl of every column, and blb of
every column 0.37 to 0.40 fF to dlb. In a read every cell of the row drives its
bitline, and an unselected column's bitline, carrying no data line, falls about
three times as far as the accessed one by sae. Its fall pulls its own side's data
line, so the differential depends on the word that the other three columns hold
(read bench, reads after a change of column; failure note "Mux couplings favoured
one side of the accessed pair"). Cutting it further needs a mux whose bitline and
data-line contacts do not alternate down six fingers, or equal couplings from each
data line to both bitlines of a column, and neither is drawn.

pre_n still couples 0.16 fF into sa against 0.11 fF into sab.

Building and checking
---------------------

You write the GDS with ``make layout`` (``build/gds/aurt_bit.gds``,
``build/gds/aurt_bit_pair.gds`` with two bits abutted, ``aurt_replica.gds``,
``aurt_slice.gds`` and the bit cell's) and the pictures with ``make picture``.
``signoff/aurt_slice.toml`` checks every drawn cell and the slice top. The script runs its spacing check every time and stops on the first
table that breaks it.

To check the drawing, list aurt_bit in a scratch configuration of kind analog under
``build/`` and run:

.. code-block:: sh

   signoff extract CONFIG aurt_bit
   signoff run CONFIG --only drc,lvs,pex

The first takes seconds and is the quick loop for LVS. For the joint, list the cell
``aurt_bit_pair`` of ``build/gds/aurt_bit_pair.gds`` the same way and run
``--only drc``. At commit 294c561 aurt_bit has zero DRC errors in the kit's KLayout
deck and Magic's full rules and matches its schematic, two abutted bits have zero
DRC errors, and aurt_bit under one mirrored row of four bit cells (the cell of
``layout/aurt_bitcell.py``, placed with its bitline contacts on aurt_bit's top
edge) has zero DRC errors. LVS of that last joint was not run to a match: the
cells' vss rail meets the periphery's vss only through the substrate there, and
the strap that joins them belongs to the level above. The slice top now draws that
strap, and its LVS matches.

After a change that moves diffusion, write the junction areas from the drawing
into the netlists:

.. code-block:: sh

   signoff extract CONFIG aurt_bit
   .venv/bin/python scripts/junctions.py build/extracted/aurt_bit.spice aurt_bit \
       netlist/aurt_bit.sp netlist/aurt_precharge.sp netlist/aurt_colmux.sp \
       netlist/aurt_sense.sp netlist/aurt_write.sp --write

The script matches every schematic device to its drawn fingers by nets, model and
length, and fails if any finger or device is left over. Identical devices (the
pair's four fingers a side) share their fingers' junctions evenly, and a subcircuit
used more than once takes the mean over its instances. At commit 294c561 the
netlists hold the areas of that commit's drawing.

Replica periphery
-----------------

The replica's periphery is the bit's drawing with the replica's nets. Every band
function and the column tile take a net map, ``REPLICA`` in
``layout/aurt_replica.py``, so the copy's devices, diffusions, rows and spines are
the bit's own. The replica draws the column tile, the data band and the latch band,
and leaves out the write, drive and output bands. One more band below the latch
band holds the trip inverter. The periphery is 10.4 um wide and 28.81 um tall,
and its top three bands stand at the same heights as the bit's.

It is placed mirrored in x, so that its column 0 stands at its right edge under the
replica column, which abuts array column 0. The mirror puts the bit's bl0 contacts
under rblb and its blb0 contacts under rbl, so rbl reaches the sense-input copy on
the drawing's dlb side. Because the bit is drawn as a mirror image about its centre,
that side carries the same wire as the accessed dl side of a bit.

.. list-table::
   :header-rows: 1

   * - Bit net
     - Replica net
     - Why
   * - blb0, bl0
     - rbl, rblb
     - the column's bitlines, straight down in metal1
   * - bl1 to bl3, blb1 to blb3
     - vdd
     - stubs behind the off mux gates, tied to the precharge row by a via
   * - cs0, csb0
     - vdd, vss
     - mux gate 0 always on
   * - cs1 to cs3, csb1 to csb3
     - vss, vdd
     - the other gates always off
   * - dlb, dl, sab, sa
     - rdl, rdlb, rsa, rsab
     - the copy's data lines and latch nodes
   * - iso, saed
     - vss
     - isolation on, tail off
   * - gl, glb
     - vss
     - the write pull-downs idle
   * - ra, rab at the buffer PMOS; at the buffer NMOS
     - vdd; vss
     - each buffer device is a gate load with its drain on its own supply
   * - vdd_precharge, vdd_sense
     - vdd
     - one supply

A key of the form ``strip:term`` in a net map names one device's terminal apart
from the net's other uses, which the buffer drains need. The tied-off select rows
stop 0.145 um short of the cell's edges (``EDGE_ROWS`` lists the rows that still
run from edge to edge, pre_n and the precharge supply), so that they never meet
bit 0's select rows.

The trip inverter is four 1 um NMOS fingers under a two-row channel and two 1.25 um
PMOS fingers over it, with the drains inside. Its band starts 1.4 um in from the
edge that abuts bit 0 (see the failure note "Trip band too close to bit 0's drive
band"). rbl leaves its bitline 0.45 um below the top edge through via1, jogs
0.51 um in metal2 clear of the column's rwl spine, and runs down to the inverter in
metal4. vss comes down the column's spine at 0.33 um, which runs on to the top edge
(see the failure note "Replica cells' vss reached only through the substrate"), and
a second vss spine at 9.4 um serves the latch and trip bands. vdd runs at 10.07 um.

The replica cell column (``draw_replica_column``) starts with a mirrored row, as the
array row beside it does, so that its bitline contacts stand on the periphery's top
edge and every row has the well parity of the array row next to it. The assembled
cell, aurt_replica, is 10.4 by 77.32 um and matches ``netlist/aurt_replica.sp``.

.. list-table::
   :header-rows: 1

   * - Port
     - Where
   * - rwl
     - metal3, the column's rwl spine at its lowest landing (x = 8.2 um)
   * - vdda
     - metal3, the column's vdda spine (x = 9.4 um)
   * - pre_n
     - metal2, the tile's pre_n row, which runs from edge to edge
   * - trip
     - metal2, the trip inverter's output row
   * - vdd, vss
     - metal1, the trip band's tap rails

Slice top
---------

.. image:: aurt_slice.png
   :width: 600

aurt_slice places leaves only, from the table ``LEAVES`` in
``layout/aurt_slice.py``: aurt_replica at x = -10.4 um, bit 0 at 0 and bit 1 at
10.4 um, every top edge at 42.61 um, and one row of eight aurt_bitcell over the two
bits. The row is mirrored, so that its bitline contacts and access diffusions stand
on the bits' top edge. The picture shows the drawing of the slice (not an
extraction) up to the third replica row, made by ``layout/plot_slice.py``.

The joints that the macro relies on are all drawn:

.. list-table::
   :header-rows: 1

   * - Joint
     - How it is joined
   * - bit 0 and bit 1
     - by abutment, every control row and rail from edge to edge
   * - replica periphery and bit 0
     - by abutment: the column tiles' n-wells, the pre_n and precharge supply rows,
       and the data and latch bands' wells and rails meet
   * - replica column and array column 0
     - by abutment, rows of the same parity, the replica cells' wordline stopping
       short of the edge; the row's vss and vdda rails meet the replica cells'
   * - array row and the bits
     - the row's bitlines land on the bits' bitline pins
   * - array row vss and the bits' vss
     - a metal3 strap on each of the bits' vss spines (x = 1.0 and 9.4 um of each
       bit) up to the row's vss rail, drawn in the top because the level above
       owns it

Because the replica's n-wells meet bit 0's, its vdd is bit 0's vdd_precharge and
vdd_sense in the drawing, and ``netlist/aurt_slice.sp`` has one vdd for the three.
The bits' vdd_write stays apart.

.. list-table::
   :header-rows: 1

   * - Port
     - Where
   * - din0, din1, q0, q1
     - metal4 on the bottom edge of each bit
   * - wr, rd, sae, pre_n, cs0 to cs3, csb0 to csb3
     - metal2, bit 0's rows at x = 0.3 um
   * - bl0 to bl7, blb0 to blb7
     - metal1, the row's bitlines
   * - wl
     - metal2, the row's wordline strap
   * - rwl, trip, vdd, vdda, vss
     - the replica's ports
   * - vdd_write
     - metal1, bit 0's write band rail

Replica and slice wire
----------------------

The figures are the wire on each net, every capacitor on it summed, from
``signoff extract signoff/aurt_slice.toml aurt_bit aurt_replica aurt_slice`` on the
drawing of commit 8af7302, capacitance only, printed by
``scripts/net_caps.py``. The replica's nets are set beside the bit's nets that they
copy. For a read of column 3 the bit's accessed path is bl3, dl and sa.

.. list-table::
   :header-rows: 1

   * - Replica net
     - aurt_replica alone (fF)
     - Bit net
     - aurt_bit alone (fF)
   * - rbl
     - 16.21
     - bl3
     - 2.26
   * - rblb
     - 11.32
     - blb3
     - 2.10
   * - rdl
     - 10.01
     - dl
     - 10.50
   * - rdlb
     - 10.26
     - dlb
     - 10.41
   * - rsa
     - 5.76
     - sa
     - 6.22
   * - rsab
     - 6.03
     - sab
     - 5.81
   * - rsa to rsab
     - 1.53
     - sa to sab
     - 1.54

rbl and rblb hold the column's sixteen cells (9.13 and 9.12 fF alone). rblb's
further 2.2 fF is the bit's bitline wire in the periphery, and rbl carries about
4.9 fF more than rblb: the rbl spine down to the trip inverter, its via stacks and
the inverter's own wiring, 0.75 fF of it to trip. That extra wire is not in any
bitline of the array, so the replica falls later than the schematic assumed. The
copy's data lines are 0.6 fF lighter than the bit's, because the stub bitlines
beside them are quiet supply lines. The copy's latch nodes are within 0.5 fF of the
bit's.

In the slice top, bl3 and blb3 carry 2.90 and 2.86 fF (the bit's wire and the
drawn row's cell), the row's wordline 6.95 fF for eight cells, and every other
figure above moves by under 0.1 fF.

Slice read
----------

``signoff run signoff/aurt_slice.toml`` runs DRC, LVS and extraction on aurt_bitcell,
aurt_replica, aurt_bit and aurt_slice, and the slice bench (``bench/slice_drawn.sp``)
on the extracted top at fs, 1.55 V, 70 C. The bench hangs rows 1 to 15 of the eight
columns on the row's bitlines and reads column 3 of both bits. In that
configuration the bit cell is a drawn leaf, so the bench's own cells are simulated
from the lone cell's extraction and carry their own wire; in ``signoff/aurt.toml``
they are schematic and take the array's per-cell wire from ``scripts/gen_array.py``.

The whole configuration, run by the clean-clone CI of fa00f0f, ends in ``SIGNOFF
PASS``: zero DRC errors and an LVS match for all four cells, and these figures from the
extracted top at fs, 1.55 V, 70 C (``signoff sim signoff/aurt_slice.toml slice --corner
fs --samples 0`` on the drawing and on a patched copy):

.. list-table::
   :header-rows: 1

   * - Figure
     - Without a fault
     - With the planted fault
   * - latch_mv, the row slice_latch_input (at least 150 mV)
     - 161.1
     - 144.3
   * - vdiff_mv
     - 172.8
     - 155.4
   * - margin_mv
     - 163.1
     - 145.0

The planted layout fault, ``tests/faults/tile_select_rows_out_of_order.patch``, lists
the tile's vss rows at the depths of the csb2 and csb3 rows and those rows at the vss
rows', so that csb2 runs beside dl and csb3 beside dlb. The read of column 3 after a
write to column 2 raises csb2 and lowers csb3 after the precharge has let go of the data
lines, and the latch input falls by 17 mV, 6 mV under the row. Before the data lines
ran between vss rows, the slice bench read 168.7 mV because this read's change of column
coupled in its favour (failure note "Column change coupled the select rows into the
data lines"). The fault was not run at another corner.
