"""Kit LVS of one cell or block, read so that a mismatch fails: run_lvs.py exits 0 even when
the netlists differ, and a lost port can leave the circuit pair 'Match' in the .lvsdb
(kit-signoff.md). So this reads the log and every pair of the cross-reference.

usage: $PYTHON_EXE signoff/lvs.py GDS CDL TOPCELL RUN_DIR
Prints 'lvs match' or 'lvs mismatch: ...' and, per matched device, 'device SCHEMATIC_NAME W L'
(from the layout), which the sizing audit reads. Before a mismatch it prints 'lvs joined RAIL:
...' for each net inside a cell that the layout joins to a rail in the cell above (a power-grid
via stack on a cell's metal, say). Exit: 0 match, 1 mismatch, 2 run failed.
"""
import glob
import os
import subprocess
import sys

import klayout.db as db

RAILS = ("VDD", "VSS")  # the supply nets of SKAFF cells and of the kit's cells


def joined_to_rails(lvs):
    """One line for each (rail, cell, net): a net inside a cell (named as the schematic names it
    where LVS paired it) that reaches a rail of the circuit above through a pin of the cell."""
    xref = lvs.xref()
    found = {}
    for circuit in lvs.netlist().each_circuit():
        for net in circuit.each_net():
            rails = [r for r in RAILS if r in net.expanded_name().split(",")]
            if not rails:
                continue
            for ref in net.each_subcircuit_pin():
                sc = ref.subcircuit()
                inner = sc.circuit_ref().net_for_pin(ref.pin_id())
                if inner is None or inner.expanded_name() in RAILS:
                    continue
                other = xref.other_net_for(inner) if xref else None
                name = other.expanded_name() if other is not None else inner.expanded_name()
                key = (rails[0], sc.circuit_ref().name, name)
                found.setdefault(key, []).append((sc.trans.disp.x, sc.trans.disp.y))
    lines = []
    for (rail, cell, net), at in sorted(found.items()):
        where = " ".join(f"{x:.2f},{y:.2f}" for x, y in sorted(at)[:4]) + (" ..." if len(at) > 4 else "")
        lines.append(f"lvs joined {rail}: {cell} net {net} in {len(at)} instance(s), at {where}")
    return lines


def main():
    gds, cdl, top, run_dir = sys.argv[1:5]
    os.makedirs(run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(run_dir, "*.lvsdb")) + glob.glob(os.path.join(run_dir, "*.log")):
        os.remove(old)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cmd = [sys.executable, kit, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"]
    run = subprocess.run(cmd, capture_output=True, text=True)
    out = run.stdout + run.stderr
    with open(os.path.join(run_dir, "run_lvs.out"), "w") as f:
        f.write(out)
    db_path = os.path.join(run_dir, f"{top}.lvsdb")
    if not os.path.exists(db_path):
        print(f"error: kit LVS of {top} wrote no {db_path} (exit {run.returncode}); see {run_dir}/run_lvs.out")
        sys.exit(2)
    problems = []
    if "Congratulations! Netlists match." not in out:
        problems.append("log does not say the netlists match")
    if "Netlists don't match" in out:
        problems.append("log says the netlists don't match")
    lvs = db.LayoutVsSchematic()
    lvs.read(db_path)
    xref = lvs.xref()
    match = db.NetlistCrossReference.Match
    devices = []
    for cp in xref.each_circuit_pair():
        name = (cp.first() or cp.second()).name
        if cp.status() != match and cp.status() != db.NetlistCrossReference.MatchWithWarning:
            problems.append(f"circuit {name}: {cp.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.first() is None or pp.second() is None:
                pin = pp.first() or pp.second()
                # A pin made by the extraction has no name: name it by its net.
                side = cp.first() if pp.first() is not None else cp.second()
                problems.append(f"circuit {name}: pin {pin.name() or side.net_for_pin(pin).expanded_name()} has no partner")
        for np_ in xref.each_net_pair(cp):
            if np_.first() is None or np_.second() is None:
                net = np_.first() or np_.second()
                problems.append(f"circuit {name}: net {net.expanded_name()} has no partner")
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if a is None or b is None:
                d = a or b
                problems.append(f"circuit {name}: device {d.expanded_name()} has no partner")
                continue
            n = b.expanded_name()
            devices.append((n if n.startswith("M") else "M" + n, a.parameter("W"), a.parameter("L")))
    for n, w, l in sorted(devices):
        print(f"device {n} {w:.4f} {l:.4f}")
    if problems:
        for line in joined_to_rails(lvs):
            print(line)
        print("lvs mismatch: " + "; ".join(problems[:20]))
        sys.exit(1)
    print("lvs match")


if __name__ == "__main__":
    main()
