"""Kit LVS of the block's merged GDS against its schematic, read so that a mismatch fails.

usage: $PYTHON_EXE lvs.py GDS CDL TOP RUN_DIR

Runs the kit's run_lvs.py (deep mode). It exits 0 even when the netlists differ, so the result
is read twice: the log must say "Congratulations! Netlists match." (and not "Netlists don't
match"), and in the .lvsdb every circuit pair must match and every pin must have a partner (a
lost port can leave a circuit pair "Match"). The one pin allowed without a layout partner is a
schematic output that every instance leaves unconnected (the kit flop's Q_N in the block): the
layout has no net there to extract.
Prints `skaff_lvs match` or `skaff_lvs mismatch <why>` lines; exits 1 on a mismatch, 2 when
the run failed.
"""
import glob
import os
import subprocess
import sys

import klayout.db as db


def floating_in_every_instance(reference, circuit, pin):
    """True when every instance of `circuit` in the schematic leaves `pin` on a net of its own."""
    instances = 0
    for parent in reference.each_circuit():
        for sub in parent.each_subcircuit():
            if sub.circuit_ref().name != circuit.name:
                continue
            instances += 1
            net = sub.net_for_pin(pin.id())
            if net is not None and net.pin_count() + net.subcircuit_pin_count() + net.terminal_count() > 1:
                return False
    return instances > 0


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    gds, cdl, top, run_dir = sys.argv[1:]
    os.makedirs(run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(run_dir, "*.lvsdb")) + glob.glob(os.path.join(run_dir, "*.log")):
        os.remove(old)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    script = os.path.join(kit, "libs.tech/klayout/tech/lvs/run_lvs.py")
    cmd = [sys.executable, script, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           "--run_mode=deep", f"--run_dir={run_dir}"]
    out_path = os.path.join(run_dir, "run_lvs.out")
    with open(out_path, "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT)
    text = open(out_path, errors="replace").read()
    dbs = glob.glob(os.path.join(run_dir, "*.lvsdb"))
    if not dbs:
        print(f"skaff_lvs failed: run_lvs.py wrote no .lvsdb in {run_dir}")
        sys.exit(2)

    why = []
    if "Netlists don't match" in text:
        why.append("log: Netlists don't match")
    if "Congratulations! Netlists match." not in text:
        why.append("log: no 'Congratulations! Netlists match.'")

    lvs = db.LayoutVsSchematic()
    lvs.read(dbs[0])
    xref = lvs.xref()
    pairs = 0
    for cp in xref.each_circuit_pair():
        pairs += 1
        layout, schematic = cp.first(), cp.second()
        name = (layout or schematic).name
        if layout is None or schematic is None:
            why.append(f"circuit {name} has no partner")
            continue
        if cp.status() != db.NetlistCrossReference.Match:
            why.append(f"circuit {name}: {cp.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.first() is not None and pp.second() is not None:
                continue
            if pp.first() is None and floating_in_every_instance(lvs.reference, schematic, pp.second()):
                print(f"skaff_lvs note: {name} pin {pp.second().name()} unconnected in every instance")
                continue
            lost = pp.first() or pp.second()
            side = "layout" if pp.first() is None else "schematic"
            why.append(f"circuit {name}: pin {lost.name()} has no {side} partner")
    if pairs == 0:
        why.append("lvsdb holds no circuit pair")
    for w in why:
        print(f"skaff_lvs mismatch {w}")
    if why:
        sys.exit(1)
    print(f"skaff_lvs match ({pairs} circuit pairs)")


if __name__ == "__main__":
    main()
