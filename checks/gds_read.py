"""Read GDS files with KLayout and print, per top cell, its prBoundary box in um as JSON.
Run with `klayout -b -r checks/gds_read.py -rd files=a.gds,b.gds`: KLayout's own warnings
then go to its log output, which the test reads."""
import json

import pya

out = {}
for f in files.split(","):  # noqa: F821 -- set by klayout -rd
    ly = pya.Layout()
    ly.read(f)
    bnd = ly.find_layer(189, 0)
    for c in ly.top_cells():
        box = c.bbox_per_layer(bnd) if bnd is not None else pya.Box()
        out[c.name] = [round(v * ly.dbu, 3) for v in (box.left, box.bottom, box.right, box.top)]
print("CELLS " + json.dumps(out))
