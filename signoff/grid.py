"""The power-grid array for the kit's DRC and LVS: one copy of our double-height cell for each
0.48 um x offset across its width, abutted in one row, each copy with the via stack that the
platform's pdn.tcl (ORFS ihp-sg13g2, unchanged) drops on every Metal1 rail under a TopMetal1
stripe, at that offset, on every rail of the copy (VSS bottom, VDD middle, VSS top). Together the
copies put a stack over every x of the cell, as placement can put a stripe anywhere over it.

The stack is the one of the routed block (block/run/skaff/results/ihp-sg13g2/skaff_shift4/base/
6_final.def, VIAS via1_2_2200_440_1_5_410_410 .. via5_6_2200_440_1_2_840_840, and the VIA_ cells
of its GDS): the same cut arrays and landings, centred on the rail, with a piece of the 2.2 um
TopMetal1 stripe on top.

Writes OUT_DIR/skaff_grid.gds and OUT_DIR/skaff_grid.cdl: the CDL holds the cell's own CDL and a
top circuit with one instance a copy; each copy's signal pins are labelled NAME_k in the top cell
(NAME from the cell's Metal1 labels), so that LVS pairs them copy by copy.

usage: $PYTHON_EXE signoff/grid.py CELL_GDS TOPCELL CELL_CDL OUT_DIR PORTS
PORTS: the cell's port order, comma-separated, from the spec's pins and the function statement
(skaff::cells::port_order), not from the CDL: each copy's instance lists its nets in that order,
so that a CDL whose .SUBCKT line holds two ports swapped joins the wrong nets and LVS fails. It
must name the same ports as the CDL's .SUBCKT line.
Prints one 'landing LAYER WIDTH HEIGHT' line a layer (the tallest landing of the stack there,
nm), which skaff compares with the template, and 'grid N copies' at the end.
Exit: 0 written, 2 bad input (nothing written).
"""
import os
import sys

import klayout.db as db
from layers import layers

TOP = "skaff_grid"
SITE = 480  # nm, the x step of the stack from copy to copy
ROW = 3780  # nm, rails at 0, ROW and 2 ROW
POWER = {"VDD", "VSS"}

# The stack as the DEF defines its vias: cut layer, bottom and top metal, cut size, cut spacing,
# columns (one row), enclosure of the cuts by the bottom metal (x, y) and by the top metal (x, y).
STACK = [
    ("Via1", "Metal1", "Metal2", 190, 220, 5, (50, 125), (5, 50)),  # via1_2_2200_440_1_5_410_410
    ("Via2", "Metal2", "Metal3", 190, 220, 5, (5, 50), (50, 5)),  # via2_3_2200_440_1_5_410_410
    ("Via3", "Metal3", "Metal4", 190, 220, 5, (50, 5), (5, 50)),  # via3_4_2200_440_1_5_410_410
    ("Via4", "Metal4", "Metal5", 190, 220, 5, (5, 50), (50, 5)),  # via4_5_2200_440_1_5_410_410
    ("TopVia1", "Metal5", "TopMetal1", 420, 420, 2, (100, 100), (470, 420)),  # via5_6_2200_440_1_2_840_840
]
# The TopMetal1 stripe (pdn.tcl: -width 2.200) cut to a piece over each rail: 1.64 um long (TM1.a,
# the minimum TopMetal1 width), so that the pieces on neighbouring rails keep 2.14 um (TM1.b 1.64).
STRIPE_W, STRIPE_PIECE = 2200, 1640


def stack_shapes():
    """(layer name, box) of one stack centred on (0, 0)."""
    shapes = []
    for cut, bottom, top, size, space, cols, enc_b, enc_t in STACK:
        span = cols * size + (cols - 1) * space
        x0 = -span // 2
        for i in range(cols):
            x = x0 + i * (size + space)
            shapes.append((cut, db.Box(x, -size // 2, x + size, size // 2)))
        for metal, (ex, ey) in ((bottom, enc_b), (top, enc_t)):
            shapes.append((metal, db.Box(x0 - ex, -size // 2 - ey, x0 + span + ex, size // 2 + ey)))
    shapes.append(("TopMetal1", db.Box(-STRIPE_W // 2, -STRIPE_PIECE // 2, STRIPE_W // 2, STRIPE_PIECE // 2)))
    return shapes


def cell_pins(cdl, top):
    """The pin order of TOPCELL's .SUBCKT line in its CDL (continuation lines joined)."""
    lines = []
    for line in open(cdl):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == top:
            return [w for w in words[2:] if "=" not in w]
    fail(f"{cdl} has no .SUBCKT {top}")


def fail(message):
    print(f"error: {message}")
    sys.exit(2)


def main():
    if len(sys.argv) != 6:
        fail("usage: grid.py CELL_GDS TOPCELL CELL_CDL OUT_DIR PORTS")
    gds, top, cdl, out_dir = sys.argv[1:5]
    order = [p for p in sys.argv[5].split(",") if p]
    for path in (gds, cdl):
        if not os.path.isfile(path):
            fail(f"{path} does not exist")
    lm = layers()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(gds)
    if not ly.has_cell(top):
        fail(f"{gds} has no cell {top}")
    cell = ly.cell(top)
    width = cell.bbox_per_layer(ly.layer(*lm["prBoundary"])).width()
    if width <= 0 or width % SITE:
        fail(f"{top}: boundary width {width} nm is not a whole number of {SITE} nm sites")
    # The cell's pin labels: name -> point (Metal1 text), each signal pin of the CDL must have one.
    labels = {}
    for s in cell.shapes(ly.layer(*lm["Metal1_text"])).each():
        if s.is_text():
            labels.setdefault(s.text.string, db.Point(s.text.x, s.text.y))
    pins = cell_pins(cdl, top)
    if sorted(order) != sorted(pins):
        fail(f"{top}: the port order {' '.join(order)} does not name the ports of its CDL's .SUBCKT line ({' '.join(pins)})")
    signals = [p for p in pins if p not in POWER]
    missing = [p for p in signals if p not in labels]
    if missing:
        fail(f"{top}: pins {', '.join(missing)} have no Metal1 label in {gds}")

    grid = ly.create_cell(TOP)
    text = ly.layer(*lm["Metal1_text"])
    stack = [(ly.layer(*lm[name]), box) for name, box in stack_shapes()]
    copies = width // SITE
    for k in range(copies):
        x = k * width
        grid.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        for rail in range(3):
            at = db.Trans(x + k * SITE, rail * ROW)
            for li, box in stack:
                grid.shapes(li).insert(box.transformed(at))
        for p in signals:
            grid.shapes(text).insert(db.Text(f"{p}_{k}", db.Trans(labels[p].x + x, labels[p].y)))
    # The rails of the row, named once: VSS bottom and top, VDD in the middle.
    for y, name in ((0, "VSS"), (ROW, "VDD"), (2 * ROW, "VSS")):
        grid.shapes(text).insert(db.Text(name, db.Trans(width // 2, y)))

    # What the stack lands on each metal: the tallest landing, as the template records it.
    landing = {}
    for name, box in stack_shapes():
        if name.startswith("Metal") and (name not in landing or box.height() > landing[name].height()):
            landing[name] = box
    for name in sorted(landing):
        print(f"landing {name} {landing[name].width()} {landing[name].height()}")

    # The schematic: the cell's CDL and one instance a copy, its nets in the port order given.
    netlist = [f"* {TOP}: {copies} copies of {top}, written by signoff/grid.py", open(cdl).read().rstrip(), ""]
    ports = ["VDD", "VSS"] + [f"{p}_{k}" for k in range(copies) for p in signals]
    netlist.append(f".SUBCKT {TOP} " + " ".join(ports))
    for k in range(copies):
        nets = [p if p in POWER else f"{p}_{k}" for p in order]
        netlist.append(f"X{k} " + " ".join(nets) + f" {top}")
    netlist.append(".ENDS")

    os.makedirs(out_dir, exist_ok=True)
    out_gds, out_cdl = os.path.join(out_dir, f"{TOP}.gds"), os.path.join(out_dir, f"{TOP}.cdl")
    gds_options = db.SaveLayoutOptions()
    gds_options.format = "GDS2"
    ly.write(out_gds + ".tmp", gds_options)
    with open(out_cdl + ".tmp", "w") as f:
        f.write("\n".join(netlist) + "\n")
    os.replace(out_gds + ".tmp", out_gds)
    os.replace(out_cdl + ".tmp", out_cdl)
    print(f"grid {copies} copies, {copies * width} nm wide: {out_gds} {out_cdl}")


if __name__ == "__main__":
    main()
