"""Mean and sigma of clk-to-Q over the runs of a Monte Carlo, from the raw ngspice output that
each run leaves beside its deck (<run_dir>/w<k>/mc_<cell>_run<i>.out), computed with numpy: a
computation independent of skaff::mc.

Usage: mc_stats.py RUN_DIR CELL RUNS
Prints one line a measurement, in ns:
    <tcq_rise|tcq_fall> <runs> <mean> <sample sigma (n-1)> <population sigma (n)>
Exits non-zero, naming the file, when a run's output is missing, doubled or lacks a measurement.
"""
import glob
import re
import sys

import numpy as np

run_dir, cell, runs = sys.argv[1], sys.argv[2], int(sys.argv[3])
values = {"tcq_rise": [], "tcq_fall": []}
for i in range(runs):
    outputs = glob.glob(f"{run_dir}/w*/mc_{cell}_run{i}.out")
    if len(outputs) != 1:
        sys.exit(f"run {i}: {len(outputs)} outputs mc_{cell}_run{i}.out under {run_dir}/w*/")
    text = open(outputs[0]).read()
    for name, got in values.items():
        m = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not m:
            sys.exit(f"{outputs[0]}: no measurement {name}")
        got.append(float(m.group(1)) * 1e9)
every = glob.glob(f"{run_dir}/w*/mc_{cell}_run*.out")
if len(every) != runs:
    sys.exit(f"{run_dir}: {len(every)} run outputs of {cell}, {runs} expected")
for name, got in values.items():
    v = np.array(got)
    print(name, len(v), repr(float(v.mean())), repr(float(v.std(ddof=1))), repr(float(v.std(ddof=0))))
