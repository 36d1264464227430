# ==============================================================================
# sauce/devices/kit_pcell.py       Kit PCell body, run inside KLayout
# ==============================================================================
# Run as: klayout -zz -r kit_pcell.py -rd model=M -rd w=W -rd l=L -rd out=FILE
# with KLAYOUT_PATH at the kit's klayout folder. Parameters stay strings,
# because the kit's PCells parse their own units.
import sys

import pya

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    print("kit_pcell: library SG13_dev not found", file=sys.stderr)
    sys.exit(3)

layout = pya.Layout()
layout.technology_name = "sg13g2"
kind = "pmos" if "pmos" in model else "nmos"
body = layout.create_cell(kind, "SG13_dev", {"model": model, "w": w, "l": l, "ng": "1"})
if body is None or body.bbox().empty():
    print(f"kit_pcell: {kind} PCell gave no shapes", file=sys.stderr)
    sys.exit(3)

top = layout.create_cell("body")
top.insert(pya.CellInstArray(body.cell_index(), pya.Trans()))
top.flatten(True)

# keep device layers only
keep = {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in keep:
        top.shapes(index).clear()
    else:
        region = pya.Region(top.shapes(index))
        region.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(region)

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.gds2_write_timestamps = False
layout.write(out, options)
