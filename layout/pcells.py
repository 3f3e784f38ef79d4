"""The kit's PCells, one at a time, flattened into one GDS: run by the kit's $PYTHON_EXE (klayout)."""
import json
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

# labels, pins and markers that the top cell draws for itself
DROP = {(63, 0), (40, 0)} | {(n, 2) for n in (1, 5, 8, 10, 30, 31, 50, 67, 126)}

# [[cell name, PCell, parameters], ...] in, GDS out
devices = json.load(open(sys.argv[1]))
out = db.Layout()
for name, pcell, params in devices:
    ly = db.Layout()
    top = ly.create_cell(name)
    dev = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    top.flatten(True)
    cell = out.create_cell(name)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) in DROP:
            continue
        region = db.Region(top.begin_shapes_rec(li)).merged()
        if not region.is_empty():
            cell.shapes(out.layer(info.layer, info.datatype)).insert(region)
out.write(sys.argv[2])
