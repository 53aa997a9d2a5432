"""The DRC gate's planted case: a copy of the block's GDS with two Metal1 squares 0.17 um apart
(M1.b asks 0.18 um) in an empty corner of the die, which the kit's DRC must report.

usage: $PYTHON_EXE plant_drc.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit(__doc__)
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
metal1 = layout.layer(8, 0)
um = lambda v: int(round(v / layout.dbu))
top.shapes(metal1).insert(db.Box(um(1.0), um(1.0), um(2.0), um(2.0)))
top.shapes(metal1).insert(db.Box(um(2.17), um(1.0), um(3.17), um(2.0)))
layout.write(sys.argv[2])
