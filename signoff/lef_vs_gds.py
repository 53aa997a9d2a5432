"""LEF against GDS, exact to the nm: the macro SIZE equals the GDS boundary (prBoundary); each
PIN's rectangles together are exactly the GDS Metal1 connected to the pin shape labelled with
its name (nothing more, nothing less); every signal pin offers an access point on the 0.48 um
grid; the Metal1 OBS is exactly the GDS Metal1 outside the pins, and the OBS of every routing
layer above Metal1 is exactly that layer's GDS shapes (the router sees nothing else there).

usage: $PYTHON_EXE signoff/lef_vs_gds.py LEF GDS TOPCELL
Exit: 0 consistent, 1 a mismatch (each printed).
"""
import re
import sys

import klayout.db as db
from layers import layers

ABOVE_METAL1 = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GRID = 480  # nm, the pin access grid of the spec (template.pin_grid_x_um)
VIA_HALF_W = 105  # Via1 190 + 2 x 10 enclosure
VIA_HALF_H = 145  # Via1 190 + 2 x 50 endcap


def nm(v):
    return int(round(float(v) * 1000))


def parse_lef(path, macro):
    text = open(path).read()
    m = re.search(rf"MACRO {macro}\b(.*?)END {macro}\b", text, re.S)
    if not m:
        raise SystemExit(f"error: {path} has no MACRO {macro}")
    body = m.group(1)
    # A RECT or SIZE line that cannot be read is an error, not a shape left out.
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["RECT"] and not re.fullmatch(r"\s*RECT -?[\d.]+ -?[\d.]+ -?[\d.]+ -?[\d.]+ ;\s*", line):
            raise SystemExit(f"error: {path}: MACRO {macro}: a RECT line that cannot be read: '{line.strip()}'")
        if words[:1] == ["SIZE"] and not re.fullmatch(r"\s*SIZE [\d.]+ BY [\d.]+ ;\s*", line):
            raise SystemExit(f"error: {path}: MACRO {macro}: a SIZE line that cannot be read: '{line.strip()}'")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    if not size:
        raise SystemExit(f"error: {path}: MACRO {macro} has no SIZE")
    pins = {}
    for pm in re.finditer(r"PIN (\S+)(.*?)END \1\b", body, re.S):
        use = re.search(r"USE (\w+)", pm.group(2))
        pins[pm.group(1)] = (use.group(1) if use else "SIGNAL", rects(pm.group(2)))
    obs = {}
    om = re.search(r"OBS(.*?)\n  END", body, re.S)
    if om:
        layer = None
        for line in om.group(1).splitlines():
            lm = re.match(r"\s*LAYER (\S+)", line)
            if lm:
                layer = lm.group(1)
            rm = re.match(r"\s*RECT ([\d.\-]+) ([\d.\-]+) ([\d.\-]+) ([\d.\-]+)", line)
            if rm and layer:
                obs.setdefault(layer, []).append(db.Box(*[nm(v) for v in rm.groups()]))
    return (nm(size.group(1)), nm(size.group(2))), pins, obs


def rects(block):
    return [db.Box(*[nm(v) for v in r]) for r in re.findall(r"RECT ([\d.\-]+) ([\d.\-]+) ([\d.\-]+) ([\d.\-]+)", block)]


def differences(what, lef, gds, gds_what):
    """`lef` against `gds` (both merged regions, nm): one problem for each side that has area
    the other lacks."""
    out = []
    for only, where in [(lef - gds, f"is in the LEF only, not in the {gds_what}"), (gds - lef, f"is in the {gds_what} only, not in the LEF")]:
        if not only.is_empty():
            out.append(f"{what}: {only.area()} nm2 in {only.count()} pieces at {only.bbox()} {where}")
    return out


def main():
    lef, gds, top = sys.argv[1:4]
    lm = layers()
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    def reg(name):
        li = ly.find_layer(*lm[name])
        return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    m1 = reg("Metal1")
    pin_shapes = db.Region(cell.begin_shapes_rec(ly.find_layer(*lm["Metal1_pin"])))
    labels = {}
    for s in cell.shapes(ly.find_layer(*lm["Metal1_text"])).each():
        if s.is_text():
            labels.setdefault(s.text.string, []).append(db.Point(s.text.x, s.text.y))
    bnd = cell.bbox_per_layer(ly.find_layer(*lm["prBoundary"]))
    (w, h), pins, obs = parse_lef(lef, top)
    problems = []
    in_pins = db.Region()
    if (w, h) != (bnd.width(), bnd.height()):
        problems.append(f"SIZE {w / 1000} BY {h / 1000} but the GDS boundary is {bnd.width() / 1000} x {bnd.height() / 1000}")
    for name, (use, boxes) in pins.items():
        if not boxes:
            problems.append(f"pin {name} has no shape")
            continue
        lef_region = db.Region(boxes).merged()
        in_pins += lef_region
        # The GDS Metal1 of this pin: every merged Metal1 shape touching a pin shape labelled with its name.
        named = db.Region([ps for ps in pin_shapes.each() if any(ps.inside(p) or ps.bbox().contains(p) for p in labels.get(name, []))])
        if named.is_empty():
            problems.append(f"pin {name}: no GDS pin shape labelled {name}")
        else:
            problems += differences(f"pin {name}", lef_region, m1.interacting(named), f"GDS Metal1 of the pin labelled {name}")
        if use == "SIGNAL":
            ok = any(
                any(b.left + VIA_HALF_W <= x <= b.right - VIA_HALF_W for x in range(0, b.right + GRID, GRID)) and b.height() >= 2 * VIA_HALF_H
                for b in boxes
            )
            if not ok:
                problems.append(f"pin {name}: no access point on the {GRID / 1000} um grid")
    for layer in obs:
        if layer not in ["Metal1"] + ABOVE_METAL1:
            problems.append(f"OBS on layer {layer}, which is no routing layer")
    problems += differences("OBS Metal1", db.Region(obs.get("Metal1", [])).merged(), m1 - in_pins, "GDS Metal1 outside the pins")
    for layer in ABOVE_METAL1:
        problems += differences(f"OBS {layer}", db.Region(obs.get(layer, [])).merged(), reg(layer), f"GDS {layer}")
    for p in problems:
        print(f"mismatch {p}")
    print(f"lef_vs_gds problems {len(problems)}")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
