# Write a cell alone, with references to its subcells, from a full stream
import sys

import klayout.db as db

source, cell_name, output = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
cell = layout.cell(cell_name)
if cell is None:
    sys.exit(f"gds_top: {source} has no cell {cell_name}")
options = db.SaveLayoutOptions()
options.format = "GDS2"
options.keep_instances = True
options.clear_cells()
options.add_this_cell(cell.cell_index())
layout.write(output, options)
