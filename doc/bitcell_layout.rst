Bit cell and replica column layout
==================================

The bit cell, aurt_bitcell, is drawn once under the kit's ordinary logic rules by
``layout/aurt_bitcell.py``, from the kit's layers and with no PCell. It is 2.6 um
wide, exactly one column pitch, and 3.13 um tall. The replica column is sixteen
copies of a variant of it, aurt_replica_cell, stacked at the same row pitch by
``layout/aurt_replica.py``. The array itself stays a schematic in the macro,
because the read noise margin is judged on the schematic cell, and it takes its
wire figures from the extraction of the cell drawn here.

.. image:: aurt_bitcell.png
   :width: 260

.. image:: aurt_bitcell_tile.png
   :width: 320

The pictures show the drawing (not an extraction) as it stands in commit
f857245, made by ``layout/plot_cells.py``. The layers are n-well (grey outline),
diffusion (green), tap (teal), poly (red), li (purple), metal1 (blue), metal2
(amber) and metal3 (cyan).

Cell
----

The n-diffusion of the two pull-downs runs across the middle of the cell, with
the pull-down gates vertical and their common vss source between them. The
access devices stand on two strips of n-diffusion that rise from its ends to the
top edge, where the horizontal poly wordline crosses them. The pull-ups sit on a
p-diffusion in the n-well along the bottom edge, on the same vertical gates as
the pull-downs. Between the two diffusions, each gate has its poly contact on
one row.

The cross-coupling is in li. Node q runs down the left column of contacts,
across the bottom of the pull-down diffusion and down to the right gate's
contact. Node qb runs down the right column, across the pull-up diffusion and up
to the left gate's contact, so that the two routes never cross.

.. list-table::
   :header-rows: 1

   * - Device
     - w / l (um)
     - Drawn as
   * - xpgl, xpgr
     - 0.42 / 0.4
     - vertical strip under the poly wordline
   * - xpdl, xpdr
     - 1.0 / 0.15
     - one finger each, sharing the vss source
   * - xpul, xpur
     - 0.42 / 0.3
     - one finger each, sharing the vdda source

Array
-----

Rows are mirrored in y, so every horizontal edge is shared with the next row.
Columns are never mirrored: every column is the same cell moved by 2.6 um, with
bl on the left. The unmirrored cell has these edges:

.. list-table::
   :header-rows: 1

   * - Edge
     - Holds
   * - top (y = 3.13 um)
     - the bitline contacts, each shared with the mirrored row
   * - bottom (y = 0)
     - the n-well, the vdda rail and the pull-ups' source contact, shared with the
       mirrored row
   * - left (x = 0)
     - the p-tap (vss) and the n-tap (vdda), each centred on the edge and shared
       with the column to the left

The taps are needed because a lone cell must tie its own wells to pass LVS.
Drawn on the column edge, they serve both columns beside it, and the n-tap on a
row edge serves four cells. Shapes of a lone cell therefore reach up to 0.33 um
beyond its left edge, 0.25 um beyond its top edge and 0.39 um beyond its bottom
edge. They overlap the same shapes of the neighbour exactly, so cells abut at
their 2.6 by 3.13 um boundary.

The constants at the top of ``layout/aurt_bitcell.py`` give the pitch and the
bitline places, so that the bit periphery can place its bitline pins:

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
   * - CELL_WIDTH, CELL_HEIGHT
     - 2.6 um, 3.13 um
   * - BITLINE_X
     - bl at 0.59 um, blb at 2.01 um from the cell's left edge
   * - BITLINE_WIDTH, BITLINE_LAYER
     - 0.23 um, metal1 (68/20)
   * - COLUMNS_MIRROR
     - False

Ports
-----

Every port is labelled on metal in the cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Drawn as
   * - bl, blb
     - metal1
     - vertical lines across the cell
   * - wl
     - metal2
     - horizontal strap over the poly wordline, contacted once a cell in the middle
   * - vss
     - metal2
     - horizontal rail over the pull-down diffusion, one a row
   * - vdda
     - metal2
     - horizontal rail on the bottom edge, one for each pair of rows

Junction areas
--------------

The schematic cell (``netlist/aurt_bitcell.sp``) and the replica cell carry the
cell's share of the drawn junctions in the array. The bitline junction is shared
with the mirrored row and each source is shared by two devices, so each is split
evenly. No perimeter counts the gate edge.

.. list-table::
   :header-rows: 1

   * - Device
     - ad (um2)
     - as (um2)
     - pd (um)
     - ps (um)
   * - access (bl side is d)
     - 0.0588
     - 0.1428
     - 0.28
     - 0.68
   * - pull-down
     - 0.495
     - 0.275
     - 1.57
     - 0.55
   * - pull-up
     - 0.1407
     - 0.1134
     - 1.09
     - 0.51

Replica column
--------------

.. image:: aurt_replica_cells.png
   :width: 700

The column is shown on its side, its bottom edge on the left. The replica cell
differs from the bit cell in three shapes. Its node qb is tied to vdda by a
short li link to the pull-up source contact, so it holds 0 toward rbl from
power-up. Its poly wordline and its metal2 strap stop 0.25 and 0.14 um short of
both edges, so that the wordline of an array row beside it never joins it.

``draw_replica_column(layout)`` in ``layout/aurt_replica.py`` draws the column
into a layout as the cell aurt_replica_cells, row 0 at the bottom and mirrored, as
the array row next to the periphery is, so that every row has the well parity of
the array row beside it. Three metal3 spines run up the column and land on the
rows' metal2 through via2. The vss spine starts 0.165 um below the bottom edge to
meet the periphery's, and the rwl and vdda spines start at their lowest landing:

The number of driven cells is DRIVEN_CELLS (7), and DRIVEN_ORDER lists the rows
in the order in which they join rwl. Today rows 0 to 6, nearest the periphery,
are driven, so that the rwl spine is as short as it can be
(failure note "Replica wordline spine heavier than a wordline"). The column is placed to the left of
array column 0, abutting it, so that rbl and rblb are metal1 bitlines of the
array's length (16 rows, 50.08 um) on the array's bitline grid.

The replica's precharge, accessed-path copy and trip inverter go below the
column, and the two form the cell aurt_replica (the document "Bit periphery
layout", section "Replica periphery"). The column's bottom edge holds row 0's
bitline contacts, where rbl and rblb go on down in metal1 at x = 0.59 and 2.01 um.

Building and checking
---------------------

You write the GDS with ``make layout`` (``build/gds/aurt_bitcell.gds`` and
``aurt_bitcell_tile.gds``, and the column inside ``aurt_replica.gds``) and the
pictures with ``make picture``. Each script stops before writing if two shapes of different
nets on one layer come closer than that layer's spacing, which checks the cell,
the tile's joints and the column's.

The cells are judged as cells of a configuration of kind analog. These entries,
with a schematic for the tile (four aurt_bitcell instances, ports bl0 blb0 bl1
blb1 wl0 wl1 vdda vss) and one for the column (sixteen aurt_replica_cell
instances, the driven rows on rwl and the rest on vss), give the results below:

.. code-block:: toml

   [[cell]]
   name = "aurt_bitcell"
   layout = "build/gds/aurt_bitcell.gds"
   schematic = "netlist/aurt_bitcell.sp"
   parasitics = "c"

   [[cell]]
   name = "aurt_bitcell_tile"
   layout = "build/gds/aurt_bitcell_tile.gds"
   schematic = ["TILE_SCHEMATIC", "netlist/aurt_bitcell.sp"]
   joined = ["vdda", "vss"]
   parasitics = "c"

   [[cell]]
   name = "aurt_replica_cells"
   layout = "build/gds/aurt_replica_cells.gds"
   schematic = ["COLUMN_SCHEMATIC", "netlist/aurt_replica.sp", "netlist/aurt_precharge.sp",
                "netlist/aurt_colmux.sp", "netlist/aurt_write.sp"]
   parasitics = "c"

The tile needs ``joined`` because its two rows have separate vdda and vss rails,
which the level above joins.

Results
-------

From ``signoff run CONFIG --only drc,lvs,pex`` on the drawing of commit f857245
(the bit cell is unchanged since 2f5f64d). The column has since been redrawn with
row 0 mirrored, and it is now judged inside aurt_replica in
``signoff/aurt_slice.toml``, where the whole replica has zero DRC errors and
matches its schematic. In that drawing rwl carries 7.29 fF of wire.
The kit's KLayout deck and Magic's full rules find no violation in any of them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - LVS
   * - aurt_bitcell
     - 2.6 x 3.13
     - 6 devices and 5 ports match
   * - aurt_bitcell_tile, two rows by two columns
     - 5.2 x 6.26
     - 24 devices and 8 ports match
   * - aurt_replica_cell
     - 2.6 x 3.13
     - 6 devices and 5 ports match
   * - aurt_replica_cells
     - 2.6 x 50.08
     - 96 devices and 5 ports match
   * - the column beside one array column of 16 cells
     - 5.2 x 50.08
     - 192 devices and 23 ports match, rwl apart from wl0 to wl15

The wire on a net is the sum of every capacitor on it in Magic's extraction
(capacitance only, from ``signoff extract CONFIG CELL``), device junctions and
gates excluded.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wire (fF)
     - Note
   * - bl, blb of one bit cell alone
     - 0.596, 0.577
     - scripts/gen_array.py puts 16 of these on each array bitline (9.54 and 9.23 fF)
   * - wl of one bit cell alone
     - 0.823
     - 16 of these on each array wordline (13.17 fF)
   * - rbl, rblb of the column
     - 9.13, 9.12
     - an array bitline of 16 cells carries 9.54 fF by the figure above
   * - rwl of the column
     - 7.82
     - the seven driven cells' own wordlines 5.0 (0.712 each) and the spine with its via stacks 2.8
   * - rwl of one replica cell alone
     - 0.712
     - less than a bit cell's 0.823, because the wordline stops short of the edges

The decoder's rwl load is a copy of a wordline driver into a dummy row of nine
schematic cells and an estimate of the wire. The macro reads the replica from
its extraction, so that estimate holds only the dummy row's own wordline (9 x
0.823 = 7.4 fF), and the column's drawn rwl (7.8 fF) comes with the extraction.
rwl then carries about 2 fF more wire than an array wordline, the spine's share.
rbl and rblb carry their drawn wire, and no estimate is placed on them (failure
note "Replica left behind by the drawn array wire").
