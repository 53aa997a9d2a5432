"""Copy of the merged GDS without the fill cells, for Magic extraction and ngspice.

usage: $PYTHON_EXE strip_fill.py IN.gds OUT.gds

Fill cells (sg13g2_fill_*) hold no devices. Magic leaves the p-well under each of them (no tap
inside) as a floating node with capacitance only: with hundreds of them the ngspice matrix turns
singular and the 0.3 V run takes minutes instead of seconds. The rails they carry are drawn again
by the PDN's followpin stripes, so the copy keeps every device and every net.
"""
import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit(__doc__)
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
removed = 0
for inst in list(top.each_inst()):
    if inst.cell.name.startswith("sg13g2_fill_"):
        inst.delete()
        removed += 1
layout.write(sys.argv[2])
print(f"strip_fill: {removed} fill cells removed from {top.name}")
