Bit periphery layout
====================

aurt_bit is the periphery of one bit: the precharge of four bitline pairs, the
column mux, the write driver and the sense amplifier. It is drawn exactly four
array columns wide (10.4 um at the 2.6 um column pitch), so that four bits stand
side by side under the 16 columns of the array, and its eight bitline pins sit on
its top edge where the bit cell's bitlines land. Neighbouring bits abut left to
right, and every control line and supply runs from edge to edge to meet the next
bit's. The cell is 54.75 um tall (569.4 um2) and holds 113 devices as drawn,
counting each finger and the two latch dummies.

``layout/aurt_bit.py`` draws it from tables, with the strips, contacts, taps,
wells and rules of ``layout/periphery.py``. There is no router and no search:
every strip's place, every channel's rows and every spine's x is written in the
tables, and one spacing check over all routing layers refuses a table that would
put two nets too close.

.. image:: aurt_bit.png
   :width: 300

Floorplan
---------

The bit is a stack of bands, from the bottom edge up:

.. list-table::
   :header-rows: 1

   * - Band
     - Lower half
     - Upper half
     - Channel rows, bottom first
   * - output
     - set and reset NAND, SR latch and q driver NMOS
     - the same gates' PMOS, vdd_sense
     - q, ra rab, qbi, qi, resetn setn, sae
   * - latch
     - isolation, latch PMOS, latch-node precharge, buffer PMOS, vdd_sense
     - latch pair with its tail halves and dummies, buffer NMOS
     - dl dlb, iso, pre_n, sab, vss, sa, vss, sab, ra rab, saed
   * - drive
     - rd inverter, isolation gate and tail-delay NMOS
     - the same PMOS, isolation hold-off and data-line precharge, vdd_sense
     - saed, iso, sae, rd, rdn saedn, vss, dlb, vss, dl, vss, pre_n
   * - write
     - write driver NMOS and data-line pull-downs
     - write driver PMOS, vdd_write
     - vss, dl dlb, vss, gl glb, wrn, dinn, din, wr
   * - mux n
     - mux NMOS of each blb, p-tap
     - mux NMOS of each bl
     - dlb, cs0 to cs3, dl
   * - mux p
     - mux PMOS of each blb, vdd_precharge well
     - mux PMOS of each bl
     - dlb, csb0 to csb3, dl
   * - precharge
     - bitline equalizers
     - bitline pull-ups and their n-tap, vdd_precharge
     - pre_n

Each half is a row of strips, a strip being devices with vertical gates on one
diffusion. Its gates are contacted on the channel side, and a strip's end contacts
are brought half a gate pitch outward in li, so that every routed terminal has a
metal1 column of its own. A column runs to its net's nearest metal2 row in the
channel. A terminal on the half's bulk net goes to the tap in li and takes no
column. Diffusions are drawn at the contacted minimum (0.285 um past a gate at an
end, 0.28 um between two gates), so the netlists' junction areas are those of the
drawing.

A net used by more than one band runs in a vertical spine between them, metal3
for the data lines, their shields, pre_n, sae and vdd_sense, and metal4 for iso,
saed, ra and rab. din and q leave on the bottom edge in metal4, din at x = 0.5 um
and q at x = 7.85 um.

The bitlines come down in metal1 at the bit cell's places (0.59 and 2.01 um in each
column, 0.23 um wide, columns not mirrored, as ``layout/aurt_bitcell.py`` gives
them). The precharge and mux devices contact them from below, and no other metal1
column comes within 0.4 um of a bitline.

Latch core
----------

.. image:: aurt_bit_latch.png
   :width: 600

The latch pair is one diffusion of 0.75 um fingers, drawn as D A A B B B B A A D,
where A is a finger of xna (drain sa), B one of xnab (drain sab) and D a dummy
whose gate and outer diffusion are on vss. The two 2 um halves of the tail (T in
the picture) stand at both ends, each sharing its vss diffusion with a latch-node
buffer NMOS. Both latch nodes own two inner drains and the same end effect, and
both sides have one centroid. The B gates meet in a poly bar nearest the diffusion
with one contact at the centre, the A gates in a second bar beyond it with two
contacts, so that sa's columns stand at 3.46, 5.2 and 6.94 um and sab's at 4.04,
4.62, 5.78 and 6.36 um, each set symmetric about the centre. The tail contacts are
joined in metal1 past the pair's far side. The netlist has the same four fingers a
side and the two dummies.

The channel has two rows of sab, with sa between them and a vss row on each side
of sa, because a column of sa faces a column of sab from the other half on both
sides of the pair. The sab columns at 4.04 and 6.36 um join both sab rows.

Note that the isolation devices, the latch PMOS and the precharge are mirror
images of each other about the centre, with sa left and sab right, while the pair
itself is common-centroid. The two latch nodes therefore do not have mirrored
routes, and their capacitances differ (see below).

Shielding
---------

The data-line spines run in metal3 at 3.22 and 7.18 um with a vss spine 1 um away
on each side. dlb lands in the mux one band lower than dl, so its spine is carried
up to dl's height to keep the two alike. pre_n runs at the centre between the inner vss spines, and sae at
the bit's right edge, away from both data lines. Inside the bands the data-line
rows have vss rows beside them in the write and drive bands. The mux bands have no
shield rows; there an empty row separates each data line from the select lines,
which do not switch during a read.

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
     - metal4 on the bottom edge
   * - vdd_precharge
     - metal2 rail over the precharge n-tap
   * - vdd_write, vdd_sense, vss
     - metal1 rails over the write and drive bands' taps

Extracted capacitance
---------------------

The figures below are the extracted wire capacitance of commit 474fa81, capacitance
only, as ``signoff extract`` gives it for a configuration of kind analog that lists
aurt_bit alone (layout ``build/gds/aurt_bit.gds``, the schematics of aurt_bit and
its four blocks, ``parasitics = "c"``). A net's figure is the sum of every
capacitor on it, to all other nets; junctions are not included, since they are
device parameters. Totals and couplings are printed by
``scripts/net_caps.py build/extracted/aurt_bit.spice --nets ... --pairs a:b``.

.. list-table::
   :header-rows: 1

   * - Net
     - Aim
     - Extracted
     - Met
   * - sa, sab
     - at most 3 fF each
     - 8.19 fF, 9.14 fF
     - no
   * - sa against sab
     - within 0.1 fF
     - 0.95 fF apart
     - no
   * - sa to sab
     - under 0.5 fF
     - 2.10 fF
     - no
   * - dl, dlb
     - 3 to 5 fF
     - 14.65 fF, 14.84 fF
     - no
   * - dl against dlb
     - within 0.2 fF
     - 0.19 fF apart
     - yes
   * - bl0 to bl3
     - at most 2 fF
     - 2.56 to 2.88 fF
     - no
   * - blb0 to blb3
     - at most 2 fF
     - 3.29 to 3.74 fF
     - no

The couplings that decide the read, in fF:

.. list-table::
   :header-rows: 1

   * - From
     - dl
     - dlb
     - sa
     - sab
   * - sae
     - 0.081
     - 0.080
     - 0.008
     - 0.041
   * - pre_n
     - 1.008
     - 0.877
     - 0.320
     - 0.516
   * - saed
     -
     -
     - 0.332
     - 0.628
   * - iso
     -
     -
     - 0.447
     - 0.660
   * - vss
     - 4.81
     - 5.07
     - 2.95
     - 3.30

Most of each data line's load is its own length. It crosses four mux rows of
about 8 um of metal2, beside the select lines, and it runs a spine of 39 um from
the mux through the write and drive bands to the isolation devices, with vss on
both sides. The latch nodes are long for a similar reason: the latch band's
channel has ten rows, and the buffers at the bit's edges stretch the sa and sab
rows across most of its width. Meeting the aims needs a shorter floorplan rather
than a change of tables: the sense core beside the mux instead of under the write
and drive bands, buffers next to the pair, and fewer channel rows.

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
``--only drc``. At commit 474fa81 aurt_bit has zero DRC errors in the kit's KLayout
deck and Magic's full rules and matches its schematic, and two abutted bits have
zero DRC errors.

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
drawing lacks.
