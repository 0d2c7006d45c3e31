"""Planted damage script (same command line as checks/damage.py: KIND IN.gds OUT.gds ...
--cell NAME): adds a Metal1 stub 0.10 um wide, 3 um above the cell, away from all other metal.
The kit's DRC reports a width error (M1.a) and no spacing error, so a 'spacing' damage table
must count it as escaped: only the spacing rule that was cut counts as caught."""
import sys

import klayout.db as db

args = sys.argv[1:]
src, dst, cell = args[1], args[2], args[args.index("--cell") + 1]
ly = db.Layout()
ly.read(src)
c = ly.cell(cell)
m1 = ly.layer(8, 0)
b = c.bbox()
x = b.center().x
c.shapes(m1).insert(db.Box(x, b.top + round(3 / ly.dbu), x + round(0.10 / ly.dbu), b.top + round(4 / ly.dbu)))
ly.write(dst)
print(f"Metal1 stub 0.10 um wide above {cell}")
