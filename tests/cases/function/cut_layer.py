# A damaged copy of a layout for a planted fault: one box is cut out of one layer of a cell
# (flattened), e.g. a Metal1 bar of an inner node, so that the node splits in two.
# usage: $PYTHON_EXE cut_layer.py IN.gds TOP OUT.gds LAYER DATATYPE X1 Y1 X2 Y2   (um)
# Exits 1 when the box removes nothing of that layer.
import sys
import klayout.db as db

src, top, dst = sys.argv[1], sys.argv[2], sys.argv[3]
layer, datatype = int(sys.argv[4]), int(sys.argv[5])
x1, y1, x2, y2 = (float(v) for v in sys.argv[6:10])

ly = db.Layout()
ly.read(src)
cell = ly.cell(top)
if cell is None:
    sys.exit(f"cut_layer: no cell {top} in {src}")
cell.flatten(True)
li = ly.layer(layer, datatype)
before = db.Region(cell.shapes(li))
cut = db.Region(db.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
after = before - cut
removed = before.area() - after.area()
if removed <= 0:
    print(f"cut_layer: box ({x1},{y1};{x2},{y2}) removes nothing of {layer}/{datatype} in {top}")
    sys.exit(1)
cell.shapes(li).clear()
cell.shapes(li).insert(after)
opt = db.SaveLayoutOptions()
opt.add_cell(cell.cell_index())
ly.write(dst, opt)
print(f"cut_layer: removed {removed * ly.dbu * ly.dbu:.4f} um2 of {layer}/{datatype} from {top} -> {dst}")
