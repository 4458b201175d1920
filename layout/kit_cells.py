"""Reads the kit's device PCells (KLayout library SG13_dev), one at a time, into a GDS library.

Run with the KLayout Python ($PYTHON_EXE), KLAYOUT_PATH at the kit's libs.tech/klayout:
    kit_cells.py OUT.gds < cells.json
cells.json maps each cell name to [pcell, {parameter: value}], values as the PCells take them
('3u'). Each device becomes one flat cell of OUT.gds under that name; the layout scripts place and
wire them with plain shapes.
"""
import json
import os
import sys

import klayout.db as kdb

KIT = os.environ["KLAYOUT_PATH"]
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

cells = json.load(sys.stdin)
out = kdb.Layout()
out.technology_name = "sg13g2"
out.dbu = 0.001
for name, (pcell, params) in cells.items():
    # one PCell in a layout of its own, flattened, then copied into the library
    ly = kdb.Layout()
    ly.technology_name = "sg13g2"
    variant = ly.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"kit_cells: no PCell {pcell} in SG13_dev")
    top = ly.create_cell(name)
    top.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans()))
    top.flatten(True)
    target = out.create_cell(name)
    target.copy_tree(top)
out.write(sys.argv[1])
