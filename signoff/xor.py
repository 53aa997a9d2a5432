"""Is any kit cell copied? A KLayout XOR of Activ, GatPoly and Metal1 of our cell against
every cell of the kit's sg13g2_stdcell.gds (at the origin, as placed): a cell whose three
layers XOR to nothing is equal to ours. Prints 'xor equal NAME' for each and 'xor_equal N'.

usage: $PYTHON_EXE signoff/xor.py GDS TOPCELL KIT_GDS
Exit: 0 none equal, 1 some kit cell equal.
"""
import sys

import klayout.db as db
from layers import layers


def region(layout, cell, li):
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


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
    names = ["Activ", "GatPoly", "Metal1"]
    mine = {n: region(ours, cell, ours.find_layer(*lm[n])) for n in names}
    equal = []
    for kc in kit.each_cell():
        if all((mine[n] ^ region(kit, kc, kit.find_layer(*lm[n]))).is_empty() for n in names):
            equal.append(kc.name)
    for n in equal:
        print(f"xor equal {n}")
    print(f"xor_compared {sum(1 for _ in kit.each_cell())}")
    print(f"xor_equal {len(equal)}")
    sys.exit(1 if equal else 0)


if __name__ == "__main__":
    main()
