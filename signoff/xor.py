"""Is any kit cell copied? A KLayout XOR of Activ, GatPoly and Metal1 of our cell against every
cell of the kit's sg13g2_stdcell.gds. A copy may be moved, mirrored or rotated, so each cell's
shapes are first moved to the origin of their bounding box (the three layers together), and our
cell is tried in all 8 orientations: a kit cell whose three layers XOR to nothing against one
of them is equal to ours. Prints 'xor equal NAME ORIENTATION' for each and 'xor_equal N'.

usage: $PYTHON_EXE signoff/xor.py GDS TOPCELL KIT_GDS
Exit: 0 none equal, 1 some kit cell equal, 2 bad input.
"""
import sys

import klayout.db as db
from layers import layers

NAMES = ["Activ", "GatPoly", "Metal1"]
ORIENTATIONS = {
    "R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
    "M0": db.Trans.M0, "M45": db.Trans.M45, "M90": db.Trans.M90, "M135": db.Trans.M135,
}


def regions(layout, cell, lm):
    """The cell's compared layers, flattened, by name."""
    out = {}
    for n in NAMES:
        li = layout.find_layer(*lm[n])
        out[n] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    return out


def normalised(regs, trans=db.Trans()):
    """The regions transformed by `trans`, then moved so that their common bounding box
    starts at (0, 0)."""
    moved = {n: r.transformed(trans) for n, r in regs.items()}
    box = db.Box()
    for r in moved.values():
        box += r.bbox()
    if box.empty():
        return moved, box
    back = db.Trans(-box.left, -box.bottom)
    return {n: r.transformed(back) for n, r in moved.items()}, box.moved(-box.left, -box.bottom)


def main():
    gds, top, kit_gds = sys.argv[1:4]
    lm = layers()
    ours = db.Layout()
    ours.read(gds)
    kit = db.Layout()
    kit.read(kit_gds)
    cell = ours.cell(top)
    if cell is None:
        print(f"error: {gds} has no cell {top}")
        sys.exit(2)
    if ours.dbu != kit.dbu:
        print(f"error: {gds} has dbu {ours.dbu}, the kit {kit.dbu}")
        sys.exit(2)
    mine = regions(ours, cell, lm)
    shapes = sum(r.count() for r in mine.values())
    if shapes == 0:
        print(f"error: {top} has no shape on {', '.join(NAMES)}")
        sys.exit(2)
    orientations = {name: normalised(mine, t) for name, t in ORIENTATIONS.items()}
    equal = []
    compared = 0
    for kc in kit.each_cell():
        theirs, box = normalised(regions(kit, kc, lm))
        compared += 1
        for name, (m, mbox) in orientations.items():
            if mbox == box and all((m[n] ^ theirs[n]).is_empty() for n in NAMES):
                equal.append((kc.name, name))
                break
    for n, o in equal:
        print(f"xor equal {n} {o}")
    print(f"xor_compared {compared} kit cells in {len(ORIENTATIONS)} orientations, {shapes} shapes of {top}")
    print(f"xor_equal {len(equal)}")
    sys.exit(1 if equal else 0)


if __name__ == "__main__":
    main()
