"""Kit DRC of one cell or block: the kit's run_drc.py with --no_density and the full rule set,
then the markers counted from its report, de-duplicated in top-cell coordinates (deep mode can
report one violation twice, in a variant cell). Prints one line a marker and 'drc_errors N'.

usage: $PYTHON_EXE signoff/drc.py GDS TOPCELL RUN_DIR [--flat] [--top]
--flat: the kit's flat mode (no duplicates to remove; twice as fast as deep on a routed block).
--top: every marker in top-cell coordinates, once for each place its cell has in the top cell
  (through the report's cell references), as 'marker CATEGORY X0 Y0 X1 Y1 SHAPES' with its
  bounding box in nm; a marker whose cell has no path to the top cell is printed 'unplaced'.
Exit: 0 clean, 1 violations, 2 the run itself failed (no report).
"""
import glob
import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb


def to_top(r, cell_id, top, depth=0):
    """The transformations (um) from a report cell to the top cell, one a placement."""
    cell = r.cell_by_id(cell_id)
    refs = list(cell.each_reference())
    if not refs:
        return [db.DCplxTrans()] if cell.name().split(":")[0] == top else []
    if depth > 64:
        return []
    return [t * ref.trans for ref in refs for t in to_top(r, ref.parent_cell_id, top, depth + 1)]


def print_in_top(r, item, cat, top, seen):
    values = [v for v in item.each_value()]
    paths = to_top(r, item.cell_id(), top)
    if not paths:
        key = (cat, "unplaced", tuple(sorted(str(v) for v in values)))
        if key not in seen:
            seen.add(key)
            print(f"unplaced {cat} in cell {r.cell_by_id(item.cell_id()).qname()}: {' '.join(str(v) for v in values)[:160]}")
        return
    for t in paths:
        shapes, box = [], db.DBox()
        for v in values:
            for kind in ("box", "polygon", "edge_pair", "edge", "path"):
                if getattr(v, f"is_{kind}")():
                    shape = getattr(v, kind)().transformed(t)
                    shapes.append(str(shape))
                    box += shape.bbox()
                    break
            else:
                shapes.append(str(v))
        key = (cat, tuple(sorted(shapes)))
        if key in seen:
            continue
        seen.add(key)
        if box.empty():
            print(f"unplaced {cat} without a shape: {' '.join(shapes)[:160]}")
            continue
        nm = [round(c * 1000) for c in (box.left, box.bottom, box.right, box.top)]
        print(f"marker {cat} {nm[0]} {nm[1]} {nm[2]} {nm[3]} {' '.join(shapes)[:160]}")


def main():
    gds, top, run_dir = sys.argv[1], sys.argv[2], sys.argv[3]
    os.makedirs(run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(old)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    cmd = [sys.executable, kit, f"--path={gds}", f"--topcell={top}", "--no_density", f"--run_dir={run_dir}"]
    if "--flat" in sys.argv[4:]:
        cmd.append("--run_mode=flat")
    run = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(run_dir, "run_drc.out"), "w") as f:
        f.write(run.stdout + run.stderr)
    reports = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if not reports:
        print(f"error: kit DRC of {top} wrote no report (exit {run.returncode}); see {run_dir}/run_drc.out")
        sys.exit(2)
    seen = set()
    top_coords = "--top" in sys.argv[4:]
    for path in reports:
        r = rdb.ReportDatabase("")
        r.load(path)
        for item in r.each_item():
            cat = r.category_by_id(item.category_id()).name()
            if top_coords:
                print_in_top(r, item, cat, top, seen)
                continue
            shapes = []
            for v in item.each_value():
                shapes.append(str(v))
            key = (cat, tuple(sorted(shapes)))
            if key not in seen:
                seen.add(key)
                print(f"marker {cat} {' '.join(shapes)[:160]}")
    print(f"drc_errors {len(seen)}")
    sys.exit(0 if not seen else 1)


if __name__ == "__main__":
    main()
