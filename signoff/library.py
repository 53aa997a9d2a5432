"""One layout for one kit DRC run over many layouts (cells alone, abutment arrays, grid arrays):
each given top cell copied whole (its own copy of every child cell, so that no two placements
share a cell) and placed in one row, SPACE nm of empty layout between neighbouring placements.
SPACE must exceed the reach of every rule of the deck (see crates/skaff/src/signoff/klayout.rs,
LIBRARY_SPACE_NM), so that no rule sees two placements and each is checked as if alone.

usage: $PYTHON_EXE signoff/library.py OUT_GDS TOP SPACE_NM NAME GDS CELL [NAME GDS CELL ...]
Prints one 'placement NAME DX DY X0 Y0 X1 Y1' line a placement (its translation and bounding box
in TOP, nm; NAME without spaces), then
'library N placements'.
Exit: 0 written, 2 bad input (nothing written).
"""
import os
import sys

import klayout.db as db

# Offsets are whole multiples of this (nm): every shape stays on the kit's 5 nm grid and every
# placement keeps its own cells' geometry up to a translation.
STEP = 10000


def fail(message):
    print(f"error: {message}")
    sys.exit(2)


def main():
    args = sys.argv[1:]
    if len(args) < 6 or (len(args) - 3) % 3:
        fail("usage: library.py OUT_GDS TOP SPACE_NM NAME GDS CELL [NAME GDS CELL ...]")
    out, top_name, space = args[0], args[1], int(args[2])
    lib = db.Layout()
    lib.dbu = 0.001
    top = lib.create_cell(top_name)
    x = 0
    names = set()
    lines = []
    for i in range(3, len(args), 3):
        name, gds, cell = args[i : i + 3]
        if name in names or not name or any(c.isspace() for c in name):
            fail(f"placement name '{name}' given twice or with a space")
        names.add(name)
        if not os.path.isfile(gds):
            fail(f"{gds} does not exist")
        src = db.Layout()
        src.read(gds)
        if src.dbu != lib.dbu:
            fail(f"{gds}: dbu {src.dbu}, not {lib.dbu}")
        if not src.has_cell(cell):
            fail(f"{gds} has no cell {cell}")
        copy = lib.create_cell(f"{cell}__{len(names)}")
        copy.copy_tree(src.cell(cell))
        box = copy.bbox()
        if box.empty():
            fail(f"{gds}: cell {cell} is empty")
        # Left edge of the placement at x, bottom at 0, both on the STEP grid.
        dx = x - (box.left // STEP) * STEP
        dy = -(box.bottom // STEP) * STEP
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(dx, dy)))
        placed = box.moved(dx, dy)
        lines.append(f"placement {name} {dx} {dy} {placed.left} {placed.bottom} {placed.right} {placed.top}")
        x = -(-(placed.right + space) // STEP) * STEP
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write(out + ".tmp", options)
    os.replace(out + ".tmp", out)
    print("\n".join(lines))
    print(f"library {len(lines)} placements")


if __name__ == "__main__":
    main()
