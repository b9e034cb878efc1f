# AURT bit cell layout

# Cell constants, um, that the bit periphery reads
# Rows are mirrored in y about their shared edges; columns are never mirrored, so every column
# has bl left of blb at the same places. The unmirrored cell has its n-well and vdda rail on its
# bottom edge (y = 0) and its bitline contacts on its top edge.
CELL_WIDTH = 2.6
CELL_HEIGHT = 3.13
BITLINE_X = {"bl": 0.59, "blb": 2.01}
BITLINE_WIDTH = 0.23
BITLINE_LAYER = (68, 20)
COLUMNS_MIRROR = False
