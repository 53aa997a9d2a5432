"""Kit DRC of one cell or block: the kit's run_drc.py with --no_density and the full rule set,
then the markers counted from its report, de-duplicated in top-cell coordinates (deep mode can
report one violation twice, in a variant cell). Prints one line a marker and 'drc_errors N'.

usage: $PYTHON_EXE signoff/drc.py GDS TOPCELL RUN_DIR [--flat]
--flat: the kit's flat mode (no duplicates to remove; twice as fast as deep on a routed block).
Exit: 0 clean, 1 violations, 2 the run itself failed (no report).
"""
import glob
import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb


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
    for path in reports:
        r = rdb.ReportDatabase("")
        r.load(path)
        for item in r.each_item():
            cat = r.category_by_id(item.category_id()).name()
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
