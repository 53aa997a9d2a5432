"""An abutment array for the kit's DRC: copies of our double-height cell side by side (as
placed and mirrored about y, as a placer flips them), with kit cells against both edges of each, and kit rows above and
below flipped as placement flips them (the row below mirrored about x, its VSS rail shared
with ours). Columns of two kit cells (the upper one flipped) stand beside our cell.

usage: $PYTHON_EXE signoff/abut.py CELL_GDS TOPCELL KIT_GDS OUT_GDS [GAP_NM]
GAP_NM (default 0) leaves a gap between our first copy and its left neighbour: a planted
case, off the 0.48 um grid, that the DRC must reject (one 5 nm grid step is enough).
Prints 'gap_x X' (nm): where our first copy's left edge starts, GAP_NM right of its neighbour.
"""
import sys

import klayout.db as db

ROW = 3780
SITE = 480


def main():
    gds, top, kit_gds, out = sys.argv[1:5]
    gap = int(sys.argv[5]) if len(sys.argv) > 5 else 0
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(kit_gds)
    ly.read(gds)
    ours = ly.cell(top)
    arr = ly.create_cell("skaff_abut")
    width = lambda c: ly.cell(c).bbox_per_layer(ly.find_layer(189, 4)).width() if isinstance(c, str) else c.bbox_per_layer(ly.find_layer(189, 4)).width()

    def place(cell, x, y, mirror_x=False, mirror_y=False):
        c = ly.cell(cell) if isinstance(cell, str) else cell
        w = width(c)
        if mirror_x and mirror_y:
            t = db.Trans(db.Trans.R180, x + w, y)
        elif mirror_x:
            t = db.Trans(db.Trans.M0, x, y)
        elif mirror_y:
            t = db.Trans(db.Trans.M90, x + w, y)
        else:
            t = db.Trans(db.Trans.R0, x, y)
        arr.insert(db.CellInstArray(c.cell_index(), t))
        return w

    # Middle band (y 0 .. 7560): kit cells on both sides of ours as placed and of ours
    # mirrored, and ours beside ours: kit | ours | ours | kit | ours mirrored | kit.
    def kit_column(x, cells):
        for kc in cells:
            place(kc, x, 0)
            place(kc, x, 2 * ROW, mirror_x=True)
            x += width(kc)
        return x

    x = kit_column(0, ["sg13g2_inv_1", "sg13g2_nand2_1"])
    print(f"gap_x {x}")
    x += gap
    x += place(ours, x, 0)
    x += place(ours, x, 0)
    x = kit_column(x, ["sg13g2_inv_1"])
    x += place(ours, x, 0, mirror_y=True)
    x = kit_column(x, ["sg13g2_dfrbp_1"])
    total = x
    # Rows above (as placed, VSS at the bottom, shared with our top rail) and below (flipped).
    fill = ["sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_fill_2", "sg13g2_fill_1"]
    for y, flip in [(2 * ROW, False), (0, True)]:
        x = 0
        while x < total:
            for kc in fill:
                if x + width(kc) <= total:
                    place(kc, x, y, mirror_x=flip)
                    x += width(kc)
                    break
            else:
                break
    ly.write(out)
    print(f"abutment array {total} nm wide written to {out}")


if __name__ == "__main__":
    main()
