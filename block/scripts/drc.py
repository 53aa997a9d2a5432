"""Kit DRC of the block's merged GDS, read so that any marker fails.

usage: $PYTHON_EXE drc.py GDS TOP RUN_DIR [--plant-m1-space]

Runs the kit's run_drc.py with the full rule set and --no_density in flat mode (deep mode can
report one violation twice, once more in a cell variant), then counts the markers of every
.lyrdb it wrote with klayout.rdb: the exit code of run_drc.py is not enough.
--plant-m1-space first writes a copy with two Metal1 squares 0.17 um apart (M1.b: 0.18 um)
in an empty corner of the die: the planted case that must fail.
Prints `skaff_drc errors N` and one `skaff_drc rule <name> <count>` line a violated rule;
exits 1 when N > 0 and 2 when the run itself failed.
"""
import glob
import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb


def plant_m1_space(gds, out):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    metal1 = layout.layer(8, 0)
    um = lambda v: int(round(v / layout.dbu))
    top.shapes(metal1).insert(db.Box(um(1.0), um(1.0), um(2.0), um(2.0)))
    top.shapes(metal1).insert(db.Box(um(2.17), um(1.0), um(3.17), um(2.0)))
    layout.write(out)


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    if len(args) != 3:
        sys.exit(__doc__)
    gds, top, run_dir = args
    os.makedirs(run_dir, exist_ok=True)
    if "--plant-m1-space" in sys.argv:
        planted = os.path.join(run_dir, f"{top}_planted.gds")
        plant_m1_space(gds, planted)
        gds = planted
    for old in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(old)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    script = os.path.join(kit, "libs.tech/klayout/tech/drc/run_drc.py")
    cmd = [sys.executable, script, f"--path={gds}", f"--topcell={top}", "--no_density",
           "--run_mode=flat", f"--run_dir={run_dir}"]
    with open(os.path.join(run_dir, "run_drc.out"), "w") as log:
        run = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT)
    reports = sorted(glob.glob(os.path.join(run_dir, "*.lyrdb")))
    if not reports:
        print(f"skaff_drc failed: run_drc.py (exit {run.returncode}) wrote no .lyrdb in {run_dir}")
        sys.exit(2)
    # With several decks run_drc.py writes each deck's report and their merge (_full):
    # count the merge alone when there is one, else every report.
    full = [r for r in reports if r.endswith("_full.lyrdb")]
    counted = full if full else reports
    per_rule = {}
    for report in counted:
        data = rdb.ReportDatabase("")
        data.load(report)
        for item in data.each_item():
            name = data.category_by_id(item.category_id()).name()
            per_rule[name] = per_rule.get(name, 0) + 1
    errors = sum(per_rule.values())
    print(f"skaff_drc errors {errors}")
    for name, count in sorted(per_rule.items()):
        print(f"skaff_drc rule {name} {count}")
    sys.exit(1 if errors > 0 else 0)


if __name__ == "__main__":
    main()
